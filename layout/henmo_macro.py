# HENMO macro

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import lef  # noqa: E402
from edges import DAC_CS_ORDER, DAC_CS_PITCH, DAC_CS_WIDTH  # noqa: E402
from kit import (METAL2, METAL3, METAL4, METAL5, PIN, TOPMETAL1, VIA, VIA2, VIA3, Canvas,  # noqa: E402
                 new_layout, write_top)

TOP = "henmo"
GDS = ROOT / "build" / "gds"
OUTPUT = GDS / "henmo.gds"
LEF = ROOT / "build" / "lef" / "henmo.lef"

# Leaf sizes and the points where they meet, in um
BIAS_WIDTH = 79.4
BIAS_HEIGHT = 87.62
CORE_WIDTH = 29.9
CORE_HEIGHT = 85.305
DAC_WIDTH = 76.58
DAC_HEIGHT = 75.0
CORE_CSR = 21.06
DAC_CSR = 67.03

# The DAC sits above the core so that its CS pins line up with the core's
CORE_X = BIAS_WIDTH
DAC_X = CORE_X + CORE_CSR - DAC_CSR
RIGHT = DAC_X + DAC_WIDTH

# Channel rows above the bias block, and the DAC's height
CHANNEL_LOW = 88.2
CHANNEL_HIGH = 89.0
DAC_Y = 89.6
TOP_EDGE = DAC_Y + DAC_HEIGHT

LINE = 0.4
PAD = 0.38
CUT_SPACE = 0.22
CUT_PITCH = VIA + CUT_SPACE
ENCLOSURE = 0.05
MAX_ROWS = 3

# Bias block's top pins (x centre, Metal3, 0.8 wide)
BIAS_VDD = 34.65
BIAS_VBD = 57.16
BIAS_EN = 66.16
BIAS_IREF = 68.27
BIAS_VDD_RAIL = (34.25, 86.62, 79.4, 87.62)

# DAC's VBD riser on Metal3 runs from 19.85 up to its top
DAC_VBD_X = 1.9
DAC_VBD_LAND = 20.6
DAC_VDD_BAR = 1.2


def read_leaf(layout, name):
    # Copy a built leaf into the macro's layout under a cell of its own name
    path = GDS / f"{name}.gds"
    if not path.exists():
        raise RuntimeError(f"missing {path}: build the leaf first")
    source = db.Layout()
    source.read(str(path))
    tops = source.top_cells()
    if len(tops) != 1 or tops[0].name != name:
        raise RuntimeError(f"{path}: expected the one top cell {name}")
    cell = layout.create_cell(name)
    cell.copy_tree(tops[0])
    print(f"read {path}: {cell.dbbox().width():.3f} x {cell.dbbox().height():.3f} um", flush=True)
    return cell


class Macro(Canvas):
    def cuts(self, layer, x1, y1, x2, y2):
        # Fill a rectangle with cuts at the least pitch, in three rows at most
        # An array of more than three rows and columns needs a wider space (V3.b1), so the rows stop at three.
        columns = max(1, int((x2 - x1 - 2 * ENCLOSURE - VIA) / CUT_PITCH) + 1)
        rows = min(MAX_ROWS, max(1, int((y2 - y1 - 2 * ENCLOSURE - VIA) / CUT_PITCH) + 1))
        x0 = (x1 + x2) / 2 - (columns - 1) * CUT_PITCH / 2
        y0 = (y1 + y2) / 2 - (rows - 1) * CUT_PITCH / 2
        for column in range(columns):
            for row in range(rows):
                self.square(layer, x0 + column * CUT_PITCH, y0 + row * CUT_PITCH, VIA)
        return columns * rows

    def via(self, cut, lower, upper, x, y):
        self.square(cut, x, y, VIA)
        self.square(lower, x, y, PAD)
        self.square(upper, x, y, PAD)

    def hline(self, layer, y, x1, x2, width=LINE):
        self.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vline(self, layer, x, y1, y2, width=LINE):
        self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def pin(self, net, layer, x1, y1, x2, y2):
        # Metal, pin shape and label of a macro pin
        self.box(layer, x1, y1, x2, y2)
        self.box((layer[0], PIN), x1, y1, x2, y2)
        self.label(net, layer, (x1 + x2) / 2, (y1 + y2) / 2)
        print(f"pin {net:5} {layer[0]:3} ({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f})")


def place(macro, leaf, x, y):
    macro.cell.insert(db.CellInstArray(leaf.cell_index(), db.Trans(db.Vector(macro.dbu(x), macro.dbu(y)))))


def check_leaf(cell, width, height):
    box = cell.dbbox()
    if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6 or abs(box.width() - width) > 1e-6 \
            or abs(box.height() - height) > 1e-6:
        raise RuntimeError(f"{cell.name} is {box}, expected {width} x {height} from the origin")


def main():
    layout = new_layout()

    # Read the leaves
    bias = read_leaf(layout, "henmo_bias")
    core = read_leaf(layout, "henmo_core")
    dac = read_leaf(layout, "henmo_dac")
    check_leaf(bias, BIAS_WIDTH, BIAS_HEIGHT)
    check_leaf(core, CORE_WIDTH, CORE_HEIGHT)
    check_leaf(dac, DAC_WIDTH, DAC_HEIGHT)

    # Abut the core to the bias block and put the DAC over both
    top = layout.create_cell(TOP)
    macro = Macro(layout, top)
    place(macro, bias, 0, 0)
    place(macro, core, CORE_X, 0)
    place(macro, dac, DAC_X, DAC_Y)
    print(f"core at x {CORE_X:.3f}, DAC at ({DAC_X:.3f}, {DAC_Y:.3f})")

    # Drop the CS lines straight from the core's top to the DAC's bottom
    for index, net in enumerate(DAC_CS_ORDER):
        x = CORE_X + CORE_CSR + index * DAC_CS_PITCH
        macro.box(METAL4, x - DAC_CS_WIDTH / 2, CORE_HEIGHT - 0.8, x + DAC_CS_WIDTH / 2, DAC_Y + 0.8)

    # Join the bias block's VDD rail to the core's top VDD over the core, short of the CS lines
    rail_end = CORE_X + CORE_CSR - DAC_CS_WIDTH / 2 - 0.5
    macro.box(METAL4, BIAS_WIDTH - 0.4, 85.62, rail_end, BIAS_VDD_RAIL[3])
    macro.box(METAL3, CORE_X + 0.26, 84.305, rail_end, BIAS_VDD_RAIL[3])
    count = macro.cuts(VIA3, CORE_X + 0.5, 85.62, rail_end, BIAS_VDD_RAIL[3])
    print(f"VDD bias to core: Metal4 and Metal3 2.0 um high over {rail_end - BIAS_WIDTH:.2f} um, {count} Via3 cuts")

    # Join the DAC's left VDD bar to the bias block's VDD pin and its right bar to the core's top
    macro.box(METAL3, BIAS_VDD - 0.4, 87.0, BIAS_VDD + 0.4, DAC_Y + 1.0)
    macro.box(METAL3, DAC_X, BIAS_HEIGHT, BIAS_VDD + 0.4, DAC_Y + 1.0)
    macro.box(METAL3, RIGHT - 1.5, 84.305, RIGHT, DAC_Y + 1.0)

    # Join VSS along the bottom edge, from the bias block's VSS pin to the core's bottom Metal3
    macro.box(METAL4, 35.7, 0, CORE_X + CORE_WIDTH, 1.2)
    count = macro.cuts(VIA3, CORE_X + 0.2, 0, CORE_X + CORE_WIDTH - 0.2, 1.0)
    print(f"VSS bias to core: Metal4 1.2 um high, {count} Via3 cuts on the core's bottom")

    # Run VBD up from the bias block, left along the channel and over the DAC's own VBD riser
    vbd_x = DAC_X + DAC_VBD_X
    macro.box(METAL3, BIAS_VBD - 0.4, 87.4, BIAS_VBD + 0.4, CHANNEL_LOW + PAD / 2)
    macro.via(VIA3, METAL3, METAL4, BIAS_VBD, CHANNEL_LOW)
    macro.hline(METAL4, CHANNEL_LOW, BIAS_VBD, vbd_x)
    macro.vline(METAL4, vbd_x, CHANNEL_LOW, DAC_Y + DAC_VBD_LAND)
    macro.via(VIA3, METAL3, METAL4, vbd_x, DAC_Y + DAC_VBD_LAND)

    # Run EN and IREF up from the bias block and right along the channel on Metal2
    for net, x, y in (("EN", BIAS_EN, CHANNEL_LOW), ("IREF", BIAS_IREF, CHANNEL_HIGH)):
        macro.box(METAL3, x - 0.4, 87.4, x + 0.4, y + PAD / 2)
        macro.via(VIA2, METAL2, METAL3, x, y)
        macro.hline(METAL2, y, x, RIGHT - 1.0)
        macro.pin(net, METAL2, RIGHT - 1.0, y - LINE / 2, RIGHT, y + LINE / 2)

    # Open the bias block's RF and LO pins on the bottom and left edges
    macro.pin("RFP", TOPMETAL1, 13.6, 0, 15.6, 1.6)
    macro.pin("RFN", TOPMETAL1, 63.8, 0, 65.8, 1.6)
    macro.pin("LOP", TOPMETAL1, 0, 42.7, 1.6, 44.7)
    macro.pin("LON", TOPMETAL1, 0, 70.7, 1.6, 72.7)

    # Carry the core's right-edge pins out to the macro's edge
    edge = CORE_X + CORE_WIDTH - 0.3
    macro.pin("IFN", METAL4, edge, 61.9, RIGHT, 62.5)
    macro.pin("IFP", METAL4, edge, 62.9, RIGHT, 63.5)
    for net, (y1, y2) in (("TRIM5", (67.75, 68.55)), ("TRIM4", (70.96, 71.76)), ("TRIM3", (74.17, 74.97)),
                          ("TRIM2", (77.38, 78.18)), ("TRIM1", (79.59, 80.39)), ("TRIM0", (81.695, 82.495))):
        macro.pin(net, METAL2, edge, y1, RIGHT, y2)

    # Open the supplies on the bottom, right and top edges
    macro.pin("VSS", METAL4, 35.7, 0, 43.7, 0.6)
    macro.pin("VSS", METAL3, CORE_X, 0, RIGHT, 1.0)
    macro.pin("VSS", METAL4, edge, 39.3, RIGHT, 61.55)
    macro.pin("VDD", METAL5, edge, 43.9, RIGHT, 85.155)
    macro.pin("VDD", METAL3, DAC_X, DAC_Y, DAC_X + DAC_VDD_BAR, TOP_EDGE)
    macro.pin("VDD", METAL3, RIGHT - DAC_VDD_BAR, DAC_Y, RIGHT, TOP_EDGE)

    # Write the layout and its abstract
    write_top(layout, top, OUTPUT)
    lef.write(OUTPUT, LEF, top=TOP)


if __name__ == "__main__":
    main()
