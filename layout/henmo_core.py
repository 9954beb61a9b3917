# HENMO drawn core

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import gm  # noqa: E402
import ifside  # noqa: E402
import quad  # noqa: E402
from kit import METAL3, METAL4, PIN, TEXT, VIA, VIA2, VIA3, Canvas, new_layout  # noqa: E402

TOP = "henmo_core"
OUTPUT = ROOT / "build" / "gds" / "henmo_core.gds"

GRID = 0.005
PAD = 0.6
RF_WIRE = 0.6
WIRE = 0.8
SUPPLY_VIA_PITCH = 2.0

# Space between the groups, and the height of the SP and SN run over the transconductor
GAP = 1.0
RF_ROW = 0.5


def snap(value):
    return round(value / GRID) * GRID


class Core(Canvas):
    def via2(self, x, y):
        self.square(VIA2, x, y, VIA)
        self.square(METAL3, x, y, PAD)

    def via3(self, x, y):
        self.square(VIA3, x, y, VIA)
        self.square(METAL3, x, y, PAD)
        self.square(METAL4, x, y, PAD)

    def stack(self, x, y):
        self.via2(x, y)
        self.via3(x, y)

    def vertical(self, x, y1, y2, width=WIRE):
        # Metal3 from pad centre to pad centre
        low, high = min(y1, y2), max(y1, y2)
        self.box(METAL3, x - width / 2, low - PAD / 2, x + width / 2, high + PAD / 2)

    def horizontal(self, y, x1, x2, width=WIRE):
        # Metal4 from pad centre to pad centre
        low, high = min(x1, x2), max(x1, x2)
        self.box(METAL4, low - PAD / 2, y - width / 2, high + PAD / 2, y + width / 2)

    def label(self, net, layer, x, y):
        text = db.Text(net, db.Trans(db.Vector(self.dbu(x), self.dbu(y))))
        self.cell.shapes(self.layout.layer(layer[0], TEXT)).insert(text)

    def port(self, net, layer, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.box((layer[0], PIN), x1, y1, x2, y2)
        self.label(net, layer, (x1 + x2) / 2, (y1 + y2) / 2)


class Group:
    def __init__(self, layout, module):
        self.cell, self.pins = module.draw(layout)
        self.dbu = layout.dbu
        self.x = 0.0
        self.y = 0.0

    @property
    def width(self):
        return self.cell.dbbox().width()

    @property
    def height(self):
        return self.cell.dbbox().height()

    def local(self, net, index=0):
        # Pins of a net from left to right, then bottom to top
        boxes = sorted((box.to_dtype(self.dbu) for _, box in self.pins[net]), key=lambda box: (box.left, box.bottom))
        return boxes[index]

    def pin(self, net, index=0):
        return self.local(net, index).moved(db.DVector(self.x, self.y))

    def centre(self, net, index=0):
        point = self.pin(net, index).center()
        return point.x, point.y

    def place(self, core):
        placement = db.Trans(db.Vector(core.dbu(self.x), core.dbu(self.y)))
        core.cell.insert(db.CellInstArray(self.cell.cell_index(), placement))


def floor_plan(gm_group, quad_group, if_group):
    # Set the IF side across so that the SP and SN runs from the pair to the bleed risers are of equal length
    sp_gm = gm_group.local("SP").center().x
    sn_gm = gm_group.local("SN").center().x
    sp_if = if_group.local("SP").center().x
    sn_if = if_group.local("SN").center().x
    if_group.x = snap((sp_gm + sn_gm - sp_if - sn_if) / 2)

    # Put the quad's SP pin under the SP riser
    quad_group.x = snap(if_group.x + sp_if - quad_group.local("SP").center().x)

    # Stack the groups up with the RF run between the pair and the quad
    quad_group.y = snap(gm_group.height + GAP)
    if_group.y = snap(quad_group.y + quad_group.height + GAP)


def route_rf(core, gm_group, quad_group, if_group):
    row = gm_group.height + RF_ROW
    for net in ("SP", "SN"):
        # Take the bleed riser down to the run
        riser_x, riser_y = if_group.centre(net)
        core.via2(riser_x, riser_y)
        core.vertical(riser_x, riser_y, row, RF_WIRE)
        core.via3(riser_x, row)

        # Join the pair's own pin from below and the quad's pin from above
        pair_x, pair_y = gm_group.centre(net)
        core.via2(pair_x, pair_y)
        core.vertical(pair_x, pair_y, row, RF_WIRE)
        core.via3(pair_x, row)

        # The SP riser passes over the quad's SP pin and needs no branch there
        quad_x, quad_y = quad_group.centre(net)
        core.via2(quad_x, quad_y)
        if abs(quad_x - riser_x) > 1e-6:
            core.vertical(quad_x, quad_y, row, RF_WIRE)
            core.via3(quad_x, row)

        core.horizontal(row, riser_x, pair_x, RF_WIRE)
        core.label(net, METAL4, (riser_x + pair_x) / 2, row)

    # Mark the tail
    x, y = gm_group.centre("TAIL")
    core.via2(x, y)
    core.label("TAIL", METAL3, x, y)


def route_if(core, quad_group, if_group, right):
    # IFP runs along the quad's top pin row and IFN along the IF side's bottom pin row
    rows = {"IFP": quad_group.pin("IFN").center().y, "IFN": if_group.centre("IFN")[1]}
    for net, row in rows.items():
        pins = [quad_group.centre(net, index) for index in range(len(quad_group.pins[net]))]
        target_x, target_y = if_group.centre(net)

        # Raise every quad pin to the track and drop the track to the IF side
        for x, y in pins:
            core.via2(x, y)
            if abs(y - row) > 1e-6:
                core.vertical(x, y, row)
            core.via3(x, row)
        core.via2(target_x, target_y)
        if abs(target_y - row) > 1e-6:
            core.vertical(target_x, target_y, row)
        core.via3(target_x, row)

        # Run the track out to its port on the right edge
        start = min(x for x, _ in pins)
        core.horizontal(row, start, target_x)
        core.box(METAL4, target_x, row - WIRE / 2, right, row + WIRE / 2)
        core.port(net, METAL4, right - WIRE, row - WIRE / 2, right, row + WIRE / 2)


def route_supplies(core, gm_group, quad_group, if_group, top):
    # Bottom VSS port over the pair's rail
    rail = gm_group.pin("VSS", 0)
    core.port("VSS", METAL3, rail.left, rail.bottom, rail.right, rail.top)
    via_row(core, rail)

    # Join the quad and the IF side to the pair's upper VSS pin on one track
    spine_x, spine_y = gm_group.centre("VSS", 1)
    quad_x, row = quad_group.centre("VSS", 2)
    if_x, if_y = if_group.centre("VSS")
    core.via2(spine_x, spine_y)
    core.vertical(spine_x, spine_y, row)
    core.via3(spine_x, row)
    core.stack(quad_x, row)
    core.via2(if_x, if_y)
    core.vertical(if_x, if_y, row)
    core.via3(if_x, row)
    core.horizontal(row, quad_x, if_x)

    # Top VDD port over the IF side's rail
    rail = if_group.pin("VDD")
    core.port("VDD", METAL3, rail.left, rail.bottom, rail.right, top)
    via_row(core, rail)


def via_row(core, rail):
    count = int((rail.width() - 1.0) / SUPPLY_VIA_PITCH) + 1
    start = rail.center().x - (count - 1) * SUPPLY_VIA_PITCH / 2
    for index in range(count):
        core.square(VIA2, start + index * SUPPLY_VIA_PITCH, rail.center().y, VIA)


def route_ports(core, groups, right):
    # Left edge: RF, LO and the two bias lines
    left_pins = [("RFPG", groups["gm"]), ("RFNG", groups["gm"]), ("VBN", groups["gm"]),
                 ("LOPG", groups["quad"]), ("LONG", groups["quad"]), ("VBP", groups["ifside"])]
    for net, group in left_pins:
        x, y = group.centre(net)
        core.stack(x, y)
        core.port(net, METAL4, 0.0, y - WIRE / 2, max(x + PAD / 2, WIRE), y + WIRE / 2)

    # Right edge: DAC gates and outputs
    dac = groups["ifside"]
    nets = ["CSR"] + [f"{name}{bit}" for bit in range(6) for name in ("TRIM", "CS")]
    for net in nets:
        x, y = dac.centre(net)
        core.stack(x, y)
        core.port(net, METAL4, min(x - PAD / 2, right - WIRE), y - WIRE / 2, right, y + WIRE / 2)


def main():
    layout = new_layout()

    # Draw the groups one after another
    groups = {}
    for name, module in (("gm", gm), ("quad", quad), ("ifside", ifside)):
        print(f"drawing {name}", flush=True)
        groups[name] = Group(layout, module)
    gm_group, quad_group, if_group = groups["gm"], groups["quad"], groups["ifside"]
    floor_plan(gm_group, quad_group, if_group)

    # Place them in the top cell
    cell = layout.create_cell(TOP)
    core = Core(layout, cell)
    for name, group in groups.items():
        group.place(core)
        print(f"placed {name} at ({group.x:.3f}, {group.y:.3f}), {group.width:.2f} x {group.height:.2f} um")
    right = max(group.x + group.width for group in groups.values())
    top = max(group.y + group.height for group in groups.values())

    # Route between the groups and out to the edges
    route_rf(core, gm_group, quad_group, if_group)
    route_if(core, quad_group, if_group, right)
    route_supplies(core, gm_group, quad_group, if_group, top)
    route_ports(core, groups, right)

    # Write the core
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    size = cell.dbbox()
    print(f"wrote {OUTPUT}: {TOP} {size.width():.3f} x {size.height():.3f} um")


if __name__ == "__main__":
    main()
