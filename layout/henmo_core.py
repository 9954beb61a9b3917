# HENMO drawn core

import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import bleed  # noqa: E402
import gm  # noqa: E402
import ifside  # noqa: E402
import quad  # noqa: E402
from edges import BIAS_CORE  # noqa: E402
from kit import METAL2, METAL3, METAL4, METAL5, VIA, VIA2, Canvas, Group, new_layout, via_array, write_top  # noqa: E402

TOP = "henmo_core"
OUTPUT = ROOT / "build" / "gds" / "henmo_core.gds"

GRID = 0.005
PAD = 0.6
SOURCE_WIRE = 0.7
WIRE = 0.8
SUPPLY_VIA_PITCH = 2.0

# Space between the groups, and the IF sense lines between the quad and the IF side
GAP = 0.8
IF_GAP = 3.0
SENSE_ROWS = {"IFN": 1.0, "IFP": 2.0}
SENSE = 0.6
VSS_EDGE = 0.9
VSS_TOP = 0.3


def snap(value):
    return round(value / GRID) * GRID


class Core(Canvas):
    def via2(self, x, y):
        self.square(VIA2, x, y, VIA)
        self.square(METAL3, x, y, PAD)

    def stack(self, x, y, low=2, high=4):
        # Two by two cuts at every level from Metal(low) to Metal(high)
        via_array(self, x, y, low, high)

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

    # Stand the loads' axis over the quad's centre, so both IF risers go straight up
    if_group.x = snap(quad_group.x + quad.CENTRE - ifside.AXIS)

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
            core.stack(x, y, 2, 3)
        core.vertical(x, quad_y, bus_y, SOURCE_WIRE)
        core.label(net, METAL3, x, (quad_y + bleed_y) / 2)

    # Mark the tail
    x, y = gm_group.centre("TAIL")
    core.via2(x, y)
    core.label("TAIL", METAL3, x, y)


def route_if(core, quad_group, if_group, right):
    for net in ("IFP", "IFN"):
        # Join the quad's riser to the load's riser straight up
        low = quad_group.pin(net)
        high = if_group.pin(net)
        if abs(low.center().x - high.center().x) > 1e-6:
            raise RuntimeError(f"{net} risers of the quad and the IF side do not line up")
        core.box(METAL3, low.left, low.bottom, low.right, high.top)

        # Run the load's tap down to its sense line and out to the right edge
        tap = if_group.pin(f"{net}_TAP")
        x = tap.center().x
        y = quad_group.top + SENSE_ROWS[net]
        core.box(METAL4, x - SENSE / 2, y - SENSE / 2, x + SENSE / 2, tap.top)
        core.box(METAL4, x - SENSE / 2, y - SENSE / 2, right, y + SENSE / 2)
        core.port(net, METAL4, right - WIRE, y - SENSE / 2, right, y + SENSE / 2)


def route_supplies(core, gm_group, bleed_group, quad_group, if_group, right):
    # Bottom VSS port over the pair's rail
    rail = gm_group.pin("VSS", 0)
    core.port("VSS", METAL3, rail.left, rail.bottom, rail.right, rail.top)
    via_row(core, rail)

    # VSS up the right edge on Metal4, from the pair's riser to the quad, below the sense lines
    riser = gm_group.pin("VSS", 1)
    edge = (right - VSS_EDGE, right)
    x = (edge[0] + edge[1]) / 2
    core.stack(x, riser.center().y)
    top = quad_group.top + VSS_TOP
    core.box(METAL4, edge[0], riser.bottom, edge[1], top)
    core.port("VSS", METAL4, edge[0], riser.bottom, edge[1], riser.top)
    rail = quad_group.pin("VSS")
    core.stack(rail.right - PAD, rail.center().y)
    core.horizontal(rail.center().y, rail.right - PAD, x)

    # Continue on Metal3 under the sense lines to the DAC switches' tie column
    switch_x, switch_y = if_group.centre("VSS")
    core.stack(x, top - PAD / 2, 3, 4)
    core.box(METAL3, edge[0], top - PAD, edge[1], switch_y + WIRE / 2)
    core.stack(switch_x, switch_y, 2, 3)
    core.box(METAL3, switch_x - PAD / 2, switch_y - WIRE / 2, edge[1], switch_y + WIRE / 2)

    # VDD on the top edge over the IF side's rail
    rail = if_group.pin("VDD")
    core.port("VDD", METAL3, rail.left, rail.bottom, rail.right, rail.top)
    via_row(core, rail)

    # VDD down the right edge on Metal5, over the VSS riser, to the bleed's well tie
    pad_x, pad_y = bleed_group.centre("VDD")
    top_x, top_y = rail.right - PAD, rail.center().y
    core.stack(pad_x, pad_y, 2, 5)
    core.stack(top_x, top_y, 3, 5)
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
    # Left edge: the tracks that the bias block meets, at its heights and widths
    owners = {"DREF": "gm", "VBN": "gm", "RFPG": "gm", "RFNG": "gm", "VBP": "bleed", "LOPG": "quad", "LONG": "quad"}
    for net, y, width in BIAS_CORE:
        if net == "VSS":
            end = ground_guard(core, groups, y)
        else:
            group = groups[owners[net]]
            pin = group.pin(net)
            if not (pin.bottom <= y - width / 2 and y + width / 2 <= pin.top):
                raise RuntimeError(f"{net} at {y} um is off its pin {pin}")
            x = pin.center().x
            end = x + PAD / 2
            if net != "DREF":
                core.stack(x, y)
        core.port(net, METAL4, 0.0, y - width / 2, end, y + width / 2)

    # Right edge: the trim gates, extended to the edge
    dac = groups["ifside"]
    for bit in range(6):
        pin = dac.pin(f"TRIM{bit}")
        core.box(METAL2, pin.left, pin.bottom, right, pin.top)
        core.port(f"TRIM{bit}", METAL2, right - WIRE, pin.bottom, right, pin.top)

    # Top edge: the CS columns
    for net in ifside.CS_ORDER:
        pin = dac.pin(net)
        core.port(net, METAL4, pin.left, pin.bottom, pin.right, pin.top)


def ground_guard(core, groups, y):
    # Tie a guard track to the substrate ties beside it and return its right end
    quad_group = groups["quad"]
    tie_x = quad_group.x + sum(quad.TIE_COLUMN) / 2
    if abs(y - (gm.TIE_Y[0] + gm.TIE_Y[1]) / 2) < 1.0:
        # The upper tail row's source strap
        core.stack(1.0, y)
        return 1.35
    if gm.PAIR_Y - 1.0 < y < gm.PAIR_Y + 1.0:
        # The pair's left tie column
        core.stack(gm.PAIR_X - 1.1, y, 1, 4)
        return gm.PAIR_X - 0.75
    shield = quad_group.y + sum(quad.SHIELD) / 2
    if y > shield:
        # The quad's IF shield, reached on Metal3 past the LONG track
        via_array(core, tie_x, y, 3, 4)
        core.box(METAL3, tie_x - 0.35, shield - 0.145, tie_x + 0.35, y)
        via_array(core, tie_x, shield, 2, 3, columns=2, rows=1)
        return tie_x + 0.35
    # The quad's left tie column
    core.stack(tie_x, y, 1, 4)
    return tie_x + 0.35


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
