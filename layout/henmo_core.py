# HENMO drawn core

import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import bleed  # noqa: E402
import gm  # noqa: E402
import ifside  # noqa: E402
import quad  # noqa: E402
from kit import METAL3, METAL4, METAL5, VIA, VIA2, VIA3, VIA4, Canvas, Group, new_layout, write_top  # noqa: E402

TOP = "henmo_core"
OUTPUT = ROOT / "build" / "gds" / "henmo_core.gds"

GRID = 0.005
PAD = 0.6
RF_WIRE = 0.6
WIRE = 0.8
SUPPLY_VIA_PITCH = 2.0

# Space between the groups, and the IF tracks between the quad and the IF side
GAP = 0.8
IF_GAP = 3.0
IFP_PORT_ROW = 0.45
IFN_ROW = 1.55
IFP_ROW = 2.45
VSS_EDGE = 0.9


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

    def via4(self, x, y):
        self.square(VIA4, x, y, VIA)
        self.square(METAL4, x, y, PAD)
        self.square(METAL5, x, y, PAD)

    def vertical(self, x, y1, y2, width=WIRE):
        # Metal3 from pad centre to pad centre
        low, high = min(y1, y2), max(y1, y2)
        self.box(METAL3, x - width / 2, low - PAD / 2, x + width / 2, high + PAD / 2)

    def horizontal(self, y, x1, x2, width=WIRE):
        # Metal4 from pad centre to pad centre
        low, high = min(x1, x2), max(x1, x2)
        self.box(METAL4, low - PAD / 2, y - width / 2, high + PAD / 2, y + width / 2)


def floor_plan(groups):
    gm_group, bleed_group, quad_group, if_group = (groups[name] for name in ("gm", "bleed", "quad", "ifside"))

    # Centre the quad over the pair, so that its SP and SN risers fall on the pair's buses as mirror images
    pair = gm_group.local("SP")
    quad_group.x = snap((pair.left + pair.right) / 2 - quad.WIDTH / 2)
    bleed_group.x = snap(quad_group.x + sum(quad.SOURCE_RISER) / 2 - bleed_group.local("SP").center().x)
    if_group.x = 0.2

    # Stack the groups, the IF tracks between the quad and the IF side
    bleed_group.y = snap(gm_group.top + 0.5)
    quad_group.y = snap(bleed_group.top + GAP - quad_group.cell.dbbox().bottom)
    if_group.y = snap(quad_group.top + IF_GAP)


def route_sources(core, gm_group, bleed_group, quad_group):
    for net in ("SP", "SN"):
        # Drop each riser from the quad through the bleed link onto the pair's bus
        x, quad_y = quad_group.centre(net)
        _, bleed_y = bleed_group.centre(net)
        bus_y = gm_group.pin(net).center().y
        for y in (quad_y, bleed_y, bus_y):
            core.via2(x, y)
        core.vertical(x, quad_y, bus_y, RF_WIRE)
        core.label(net, METAL3, x, (quad_y + bleed_y) / 2)

    # Mark the tail
    x, y = gm_group.centre("TAIL")
    core.via2(x, y)
    core.label("TAIL", METAL3, x, y)


def route_if(core, quad_group, if_group, right):
    base = quad_group.top
    ifp_port, ifn_row, ifp_row = base + IFP_PORT_ROW, base + IFN_ROW, base + IFP_ROW

    # IFN on Metal3 from the quad's centre pin across to the IF side and out on the right edge
    x, y = quad_group.centre("IFN")
    target_x, target_y = if_group.centre("IFN")
    core.via2(x, y)
    core.vertical(x, y, ifn_row)
    core.via2(target_x, target_y)
    core.vertical(target_x, ifn_row, target_y)
    core.box(METAL3, target_x - PAD / 2, ifn_row - WIRE / 2, right, ifn_row + WIRE / 2)
    core.port("IFN", METAL3, right - WIRE, ifn_row - WIRE / 2, right, ifn_row + WIRE / 2)

    # IFP on Metal4 from both outer quad pins to the IF side
    pins = [quad_group.centre("IFP", index) for index in range(len(quad_group.pins["IFP"]))]
    target_x, target_y = if_group.centre("IFP")
    for x, y in pins:
        core.stack(x, y)
        core.box(METAL4, x - WIRE / 2, y, x + WIRE / 2, ifp_row)
    core.stack(target_x, target_y)
    core.box(METAL4, target_x - WIRE / 2, ifp_row, target_x + WIRE / 2, target_y)
    xs = [x for x, _ in pins] + [target_x]
    core.horizontal(ifp_row, min(xs), max(xs))

    # Take IFP out on the right edge below the IFN track
    x, y = pins[-1]
    core.box(METAL3, x - PAD / 2, y, x + PAD / 2, ifp_port + WIRE / 2)
    core.box(METAL3, x - PAD / 2, ifp_port - WIRE / 2, right, ifp_port + WIRE / 2)
    core.port("IFP", METAL3, right - WIRE, ifp_port - WIRE / 2, right, ifp_port + WIRE / 2)


def route_supplies(core, gm_group, bleed_group, quad_group, if_group, right):
    # Bottom VSS port over the pair's rail
    rail = gm_group.pin("VSS", 0)
    core.port("VSS", METAL3, rail.left, rail.bottom, rail.right, rail.top)
    via_row(core, rail)

    # VSS up the right edge on Metal4, from the pair's riser to the quad and the DAC switches
    riser = gm_group.pin("VSS", 1)
    edge = (right - VSS_EDGE, right)
    x = (edge[0] + edge[1]) / 2
    core.stack(x, riser.center().y)
    switch_x, switch_y = if_group.centre("VSS")
    core.box(METAL4, edge[0], riser.bottom, edge[1], switch_y + PAD / 2)
    core.port("VSS", METAL4, edge[0], riser.bottom, edge[1], riser.top)
    core.stack(switch_x, switch_y)
    core.horizontal(switch_y, switch_x, x)
    rail = quad_group.pin("VSS")
    core.stack(rail.right - PAD, rail.center().y)
    core.horizontal(rail.center().y, rail.right - PAD, x)

    # VDD on the top edge over the IF side's rail
    rail = if_group.pin("VDD")
    core.port("VDD", METAL3, rail.left, rail.bottom, rail.right, rail.top)
    via_row(core, rail)

    # VDD down the right edge on Metal5, over the VSS riser, to the bleed's well tie
    pad_x, pad_y = bleed_group.centre("VDD")
    top_x, top_y = rail.right - PAD, rail.center().y
    for point in ((pad_x, pad_y), (top_x, top_y)):
        core.stack(*point)
        core.via4(*point)
    core.box(METAL5, pad_x - PAD / 2, pad_y - WIRE / 2, right, pad_y + WIRE / 2)
    core.box(METAL5, edge[0], pad_y - WIRE / 2, right, top_y + PAD / 2)
    core.box(METAL5, top_x - PAD / 2, top_y - PAD / 2, right, top_y + PAD / 2)
    core.port("VDD", METAL5, edge[0], pad_y - WIRE / 2, right, pad_y + WIRE / 2)


def via_row(core, rail):
    count = int((rail.width() - 1.0) / SUPPLY_VIA_PITCH) + 1
    start = rail.center().x - (count - 1) * SUPPLY_VIA_PITCH / 2
    for index in range(count):
        core.square(VIA2, start + index * SUPPLY_VIA_PITCH, rail.center().y, VIA)


def route_ports(core, groups, right):
    # Left edge: RF, LO and the two bias lines
    left_pins = [("RFPG", groups["gm"]), ("RFNG", groups["gm"]), ("VBN", groups["gm"]),
                 ("LOPG", groups["quad"]), ("LONG", groups["quad"]), ("VBP", groups["bleed"])]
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
    for name, module in (("gm", gm), ("bleed", bleed), ("quad", quad), ("ifside", ifside)):
        print(f"drawing {name}", flush=True)
        groups[name] = Group(layout, module)
    floor_plan(groups)

    # Place them in the top cell
    cell = layout.create_cell(TOP)
    core = Core(layout, cell)
    for name, group in groups.items():
        group.place(core)
        print(f"placed {name} at ({group.x:.3f}, {group.y:.3f}), {group.width:.2f} x {group.height:.2f} um")
    right = max(group.x + group.width for group in groups.values())

    # Route between the groups and out to the edges
    route_sources(core, groups["gm"], groups["bleed"], groups["quad"])
    route_if(core, groups["quad"], groups["ifside"], right)
    route_supplies(core, groups["gm"], groups["bleed"], groups["quad"], groups["ifside"], right)
    route_ports(core, groups, right)

    # Write the core
    write_top(layout, cell, OUTPUT)


if __name__ == "__main__":
    main()
