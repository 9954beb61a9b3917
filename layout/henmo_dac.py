# HENMO drawn trim DAC sources

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import dacarray  # noqa: E402
from kit import PIN, TEXT, new_layout, write_top  # noqa: E402

TOP = "henmo_dac"
OUTPUT = ROOT / "build" / "gds" / "henmo_dac.gds"


def main():
    layout = new_layout()

    # Draw the array with its columns and buses
    dacarray.print_map()
    print("drawing dacarray", flush=True)
    array, pins = dacarray.draw(layout)
    cell = layout.create_cell(TOP)
    cell.insert(db.CellInstArray(array.cell_index(), db.Trans()))

    # Open every pin on its metal in the top cell, with its label
    for net, shapes in sorted(pins.items()):
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(box)
            cell.shapes(layout.layer(layer[0], PIN)).insert(box)
            text = db.Text(net, db.Trans(box.center() - db.Point()))
            cell.shapes(layout.layer(layer[0], TEXT)).insert(text)
            print(f"pin {net:4} {layer[0]}/{layer[1]} {box.to_dtype(layout.dbu)}")

    # Write the cell
    write_top(layout, cell, OUTPUT)


if __name__ == "__main__":
    main()
