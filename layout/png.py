# Datasheet picture of a drawn cell

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
HEIGHT = 900
MARGIN = 1.0


def main(argv):
    if len(argv) != 2:
        print("usage: png.py CELL", file=sys.stderr)
        sys.exit(2)
    top = argv[1]
    layout = ROOT / "build" / "gds" / f"{top}.gds"
    image = ROOT / "doc" / f"{top}.png"
    properties = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    for path in (layout, properties):
        if not path.is_file():
            print(f"error: {path} not found", file=sys.stderr)
            sys.exit(1)

    # Load the cell with the kit's colours, every level shown
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(layout), False)
    view.load_layer_props(str(properties))
    view.active_cellview().set_cell_name(top)
    view.max_hier()

    # Frame the outline and keep the cell's aspect
    box = view.active_cellview().cell.dbbox().enlarged(MARGIN, MARGIN)
    view.zoom_box(box)
    width = int(round(HEIGHT * box.width() / box.height()))
    view.save_image(str(image), width, HEIGHT)
    print(f"wrote {image}: {width} x {HEIGHT} px, {image.stat().st_size / 1000:.0f} kB")


if __name__ == "__main__":
    main(sys.argv)
