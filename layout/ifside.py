# HENMO IF side layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from edges import DAC_CS_ORDER, DAC_CS_PITCH, DAC_CS_WIDTH  # noqa: E402
from kit import (GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, VIA, Canvas, Device, via_array,  # noqa: E402
                 write_wrapper)

CELL_NAME = "ifside"
WRAPPER_NAME = "ifside_check"

# Via1 pitch in a row
VIA_PITCH = 0.48

# DAC switches from the bottom up: PMOS width and fingers, NMOS width, gate, drain and source nets
SWITCHES = [
    (("8u", "4"), None, "VSS", "CSR", "IFP"),
    (("8u", "4"), "1u", "TRIM5", "CS5", "IFN"),
    (("4u", "2"), "0.5u", "TRIM4", "CS4", "IFN"),
    (("2u", "1"), "0.3u", "TRIM3", "CS3", "IFN"),
    (("1u", "1"), "0.3u", "TRIM2", "CS2", "IFN"),
    (("0.5u", "1"), "0.3u", "TRIM1", "CS1", "IFN"),
    (("0.25u", "1"), "0.3u", "TRIM0", "CS0", "IFN"),
]

PIN = 0.8

# Loads: a cross-coupled square of 2 um rppd segments, a shorted dummy column each side
# Each load is a lower and an upper segment in series, 3.865 um long each, because two
# segments carry one more pair of 17.5 ohm heads than one body of 8 um and keep 1.07 kohm.
# IFP is upper left and lower right, IFN upper right and lower left, so the two loads are
# mirror images about AXIS, which stands over the quad's centre.
LOAD_LENGTH = 3.865
LOAD_PITCH = 3.0
AXIS = 12.6
LOWER_BOTTOM = 4.0
UPPER_BOTTOM = LOWER_BOTTOM + 7.7
LOAD_COLUMNS = {"left": AXIS - LOAD_PITCH / 2, "right": AXIS + LOAD_PITCH / 2}
OUTPUT_COLUMN = {"IFN": "left", "IFP": "right"}
DUMMY_COLUMNS = (AXIS - 1.5 * LOAD_PITCH, AXIS + 1.5 * LOAD_PITCH)

# Crossing of the series links between the rows: each link runs on Metal2 from its lower
# segment to the axis and on Metal3 from there, at its own height
LINK_RISE = {"IFP": 1.0, "IFN": 2.3}
LINK = 1.0
RISER = 1.6
HEAD_CUTS = 4

# DAC IF runs at the bottom, from the load risers to the DAC lines
IFP_RUN = (0.3, 0.8)
IFN_RUN = (1.2, 1.6)
DAC_LEFT = 18.2
DAC_BOTTOM = 1.4

# The side reaches the core's right edge
WIDTH = 29.6

# CS columns on Metal4, up to the top edge in the DAC's order from the left
CS_ORDER = DAC_CS_ORDER
CS_PITCH = DAC_CS_PITCH
CS_WIDTH = DAC_CS_WIDTH
CS_LEFT = 20.8

# Antenna diodes right of the substrate tie column, one on each TRIM line
# They are the P+ kind in one n-well column tied to the VDD rail at its top, because Magic's
# resistance extraction crashes on a dantenna. The column keeps NW.f clear of the tie column.
DIODE_X = 26.5
DIODE = 0.78
DIODE_WELL = 0.31
DIODE_TIE = 1.0
TIE_WELL = 0.24


class SideCanvas(Canvas):
    def __init__(self, layout, cell):
        super().__init__(layout, cell)
        self.pins = {}

    def place(self, name, params, x, y, mirror=False):
        instance = super().place(name, params, x, y, mirror)
        return Device(self.layout, instance.cell, instance.dtrans)

    def via_row(self, x0, x1, y):
        # Spread as many Via1 as fit between x0 and x1, centred
        count = max(1, int((x1 - x0 - VIA) / VIA_PITCH) + 1)
        start = (x0 + x1) / 2 - (count - 1) * VIA_PITCH / 2
        for index in range(count):
            self.via1(start + index * VIA_PITCH, y)

    def drain_via(self, x, y):
        # Widen the 0.16 um strip for the Via1 enclosure and the Metal1 area of a short strip
        self.box(METAL1, x - 0.16, y - 0.145, x + 0.16, y + 0.145)
        self.via1(x, y)

    def poly_contact(self, x, y):
        # Poly pad, Cont and a Metal1 pad big enough for a Via1 on top
        self.box(GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.contact(x, y)
        self.box(METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def pin(self, net, x0, y0, x1, y1, layer=METAL2):
        box = self.box(layer, x0, y0, x1, y1)
        self.pins.setdefault(net, []).append((layer, box))


def head_cuts(canvas, head, high):
    # Cut a row across a resistor head, from Metal1 up to Metal(high)
    centre = head.center()
    via_array(canvas, centre.x, centre.y, 1, high, columns=HEAD_CUTS, rows=1)
    for layer in (METAL1, METAL2, METAL3, METAL4)[:high]:
        canvas.box(layer, head.left, head.bottom, head.right, head.top)


def draw_loads(canvas):
    # Place the segments and the dummies, row by row
    heads = {}
    for row, bottom in (("lower", LOWER_BOTTOM), ("upper", UPPER_BOTTOM)):
        for side, column in LOAD_COLUMNS.items():
            body = canvas.place("rppd", {"w": "2u", "l": f"{LOAD_LENGTH:g}u"}, column - 1.0, bottom)
            heads[(row, side)] = body.strips
        for column in DUMMY_COLUMNS:
            body = canvas.place("rppd", {"w": "2u", "l": f"{LOAD_LENGTH:g}u"}, column - 1.0, bottom)
            low, high = body.strips
            canvas.box(METAL1, column - 0.3, low.bottom, column + 0.3, high.top)
            heads[(row, column)] = body.strips

    # Join each dummy column and take its top to the VDD rail
    for column in DUMMY_COLUMNS:
        canvas.box(METAL1, column - 0.3, heads[("lower", column)][1].bottom, column + 0.3, heads[("upper", column)][0].top)
    dummy_tops = [heads[("upper", column)][1] for column in DUMMY_COLUMNS]

    # Feed VDD to both upper tops from one stub on the axis
    tops = [heads[("upper", side)][1] for side in LOAD_COLUMNS]
    for top in tops:
        head_cuts(canvas, top, 2)
    bar = (tops[0].bottom, tops[0].top + 0.5)
    canvas.box(METAL2, tops[0].left, bar[0], tops[1].right, bar[1])

    # Cross the series links between the rows
    # Each output's lower segment rises on Metal2 to its own height and runs to the axis,
    # then on Metal3 to the other column and up to the upper segment there.
    for net, side in OUTPUT_COLUMN.items():
        other = "left" if side == "right" else "right"
        near_x, far_x = LOAD_COLUMNS[side], LOAD_COLUMNS[other]
        low_head = heads[("lower", side)][1]
        high_head = heads[("upper", other)][0]
        y = low_head.center().y + LINK_RISE[net]
        head_cuts(canvas, low_head, 2)
        head_cuts(canvas, high_head, 3)
        canvas.box(METAL2, near_x - LINK / 2, low_head.bottom, near_x + LINK / 2, y + LINK / 2)
        canvas.box(METAL2, min(near_x, AXIS) - LINK / 2, y - LINK / 2, max(near_x, AXIS) + LINK / 2, y + LINK / 2)
        via_array(canvas, AXIS, y, 2, 3)
        canvas.box(METAL3, min(far_x, AXIS) - LINK / 2, y - LINK / 2, max(far_x, AXIS) + LINK / 2, y + LINK / 2)
        canvas.box(METAL3, far_x - LINK / 2, y - LINK / 2, far_x + LINK / 2, high_head.top)

    # Take each output from its lower bottom head down a Metal3 riser, and open a Metal4 tap there
    # The port is taken on the tap, which carries no current, so both ports read their load at the same point.
    for net, side in OUTPUT_COLUMN.items():
        column = LOAD_COLUMNS[side]
        head = heads[("lower", side)][0]
        head_cuts(canvas, head, 4)
        canvas.box(METAL3, column - RISER / 2, 0.0, column + RISER / 2, head.top)
        canvas.pin(net, column - RISER / 2, 0.0, column + RISER / 2, PIN, METAL3)
        canvas.pins[f"{net}_TAP"] = [(METAL4, canvas.box(METAL4, head.left, head.bottom, head.right, head.top))]
    return bar, dummy_tops


def draw_switches(canvas, width):
    ifp_x, ifn_x = DAC_LEFT + 0.2, DAC_LEFT + 1.0
    pmos_x = DAC_LEFT + 2.0
    gate_x = pmos_x + 2.89
    nmos_x = gate_x + 0.41
    tie_x = nmos_x + 1.3
    bus_left, bus_right = tie_x + 0.08, tie_x + 0.92

    bottom = DAC_BOTTOM
    pmos_right = pmos_x
    diode_bottom = float("inf")
    previous = None
    bars = {}
    columns = {}
    for (pmos_w, fingers), nmos_w, gate_net, drain_net, source_net in SWITCHES:
        # Space the slices for their devices and their two right-edge pins
        if previous is not None:
            bottom = max(bottom + previous + 1.21, bottom + 2.105)
        pmos = canvas.place("pmos", {"w": pmos_w, "l": "0.13u", "ng": fingers}, pmos_x, bottom)
        height = pmos.active.height()
        previous = height
        pmos_right = max(pmos_right, pmos.active.right)
        devices = [pmos]
        nmos = None
        if nmos_w:
            nmos = canvas.place("nmos", {"w": nmos_w, "l": "0.13u", "ng": "1"}, nmos_x, bottom)
            devices.append(nmos)

        # Strap the gates under the devices and contact the strap between them
        strap_top, strap_bottom = bottom - 0.18, bottom - 0.53
        right = nmos.gates[0].right if nmos else gate_x + 0.15
        canvas.box(GATPOLY, pmos.gates[0].left, strap_bottom, right, strap_top)
        for device in devices:
            for gate in device.gates:
                canvas.box(GATPOLY, gate.left, strap_bottom, gate.right, gate.bottom)
        gate_y = bottom - 0.38
        canvas.poly_contact(gate_x, gate_y)
        if gate_net == "VSS":
            canvas.box(METAL1, gate_x - 0.15, gate_y - 0.15, bus_right, gate_y + 0.15)
        else:
            canvas.via1(gate_x, gate_y)
            canvas.box(METAL2, gate_x - 0.15, bottom - 0.50, width, bottom - 0.26)
            canvas.pin(gate_net, width - PIN, bottom - 1.06, width, bottom - 0.26)

            # Guard the gate with the kit's antenna diode on its line
            diode = canvas.place("dpantenna", {"w": f"{DIODE}u", "l": f"{DIODE}u"}, DIODE_X, gate_y - DIODE / 2)
            anode = diode.strips[0]
            canvas.box(METAL1, anode.left - 0.05, anode.bottom - 0.05, anode.right + 0.05, anode.top + 0.05)
            canvas.via1(anode.center().x, gate_y)
            diode_bottom = min(diode_bottom, gate_y - DIODE / 2)

        # Join the drains in a line to the CS column, which rises on Metal4 to the top edge
        drain_y = bottom + 0.15
        drains = [pmos.centre(strip) for strip in range(1, len(pmos.strips), 2)]
        if nmos:
            drains.append(nmos.centre(0))
        for x in drains:
            canvas.drain_via(x, drain_y)
        column = CS_LEFT + CS_PITCH * CS_ORDER.index(drain_net)
        canvas.box(METAL2, min(drains) - 0.145, bottom + 0.005, max(max(drains) + 0.145, column + 0.35), bottom + 0.295)
        via_array(canvas, column, drain_y, 2, 4, columns=2, rows=1)
        columns[drain_net] = (column, drain_y)

        # Take the sources up to a bar that reaches the IFN or IFP line
        bar_bottom, bar_top = bottom + height + 0.2, bottom + height + 0.5
        line_x = (ifp_x if source_net == "IFP" else ifn_x) + 0.2
        sources = [pmos.strips[strip] for strip in range(0, len(pmos.strips), 2)]
        for strip in sources:
            canvas.box(METAL1, strip.left, strip.bottom, strip.right, bar_top)
        canvas.box(METAL1, line_x - 0.15, bar_bottom, sources[-1].right, bar_top)
        canvas.via1(line_x, (bar_bottom + bar_top) / 2)
        bars[source_net] = bar_top

        # Tie the NMOS source to the VSS bus
        if nmos:
            strip = nmos.strips[1]
            canvas.box(METAL1, strip.left, strip.bottom, bus_left + 0.1, strip.top)

    # Run the IFP and IFN lines up from the load runs to their last bar
    canvas.box(METAL2, ifp_x, IFP_RUN[0], ifp_x + 0.4, bars["IFP"])
    canvas.box(METAL2, ifn_x, IFN_RUN[0], ifn_x + 0.4, bars["IFN"])

    # Tie the n-well above the top slice
    tie_y = bottom + previous + 0.9
    tie = canvas.place("ntap1", {"w": "1.5u", "l": "1u"}, pmos_x, tie_y)
    canvas.box(NWELL, pmos_x - 0.31, DAC_BOTTOM - 0.31, pmos_right + 0.31, tie_y + 1.24)

    # Tie the diode column's n-well beside it, under the same rail
    diode_tie = canvas.place("ntap1", {"w": f"{DIODE_TIE:g}u", "l": "1u"}, DIODE_X, tie_y)
    well_right = max(DIODE_X + DIODE + DIODE_WELL, DIODE_X + DIODE_TIE + TIE_WELL)
    canvas.box(NWELL, DIODE_X - DIODE_WELL, diode_bottom - DIODE_WELL, well_right, tie_y + 1.0 + TIE_WELL)

    # Draw the substrate tie column, its Metal1 the VSS bus down to the VSS pin
    top = bottom + 1.0
    canvas.place("ptap1", {"w": "1u", "l": f"{top - 0.3:.3f}u"}, tie_x, 0.3)
    canvas.box(METAL1, bus_left, 0.3, bus_right, top)
    canvas.via_row(bus_left, bus_right, 0.55)
    canvas.pin("VSS", bus_left, 0, bus_left + PIN, PIN)
    return ifp_x, ifn_x, (tie, diode_tie), columns


def draw(layout):
    cell = layout.create_cell(CELL_NAME)
    canvas = SideCanvas(layout, cell)
    bar, dummy_tops = draw_loads(canvas)
    ifp_x, ifn_x, ties, columns = draw_switches(canvas, WIDTH)

    # Run IFP and IFN on Metal2 from the load risers into the DAC lines
    # IFN crosses the IFP line on Metal3 for its last stretch.
    for net, run, line_x in (("IFP", IFP_RUN, ifp_x), ("IFN", IFN_RUN, ifn_x)):
        x = LOAD_COLUMNS[OUTPUT_COLUMN[net]]
        y = sum(run) / 2
        via_array(canvas, x, y, 2, 3, columns=HEAD_CUTS, rows=1)
        if net == "IFP":
            canvas.box(METAL2, x - RISER / 2, run[0], line_x + 0.4, run[1])
            continue
        jump = LOAD_COLUMNS[OUTPUT_COLUMN["IFP"]] + RISER / 2 + 1.0
        canvas.box(METAL2, x - RISER / 2, run[0], jump + 0.35, run[1])
        via_array(canvas, jump, y, 2, 3)
        via_array(canvas, line_x + 0.2, y, 2, 3)
        canvas.box(METAL3, jump - 0.35, run[0], line_x + 0.55, run[1])

    # Lay the VDD rail along the top edge, over the DAC and diode well ties
    tie_metal = ties[0].strips[0]
    rail_bottom = tie_metal.bottom + 0.32
    height = rail_bottom + 1.0
    canvas.pin("VDD", 0, rail_bottom, WIDTH, height)
    for tie in ties:
        tie_metal = tie.strips[0]
        canvas.via_row(tie_metal.left, tie_metal.right, (rail_bottom + tie_metal.top) / 2)

    # Feed the loads from the rail on the axis, and take the dummies' tops up to it
    canvas.box(METAL2, AXIS - LINK / 2, bar[1] - 0.1, AXIS + LINK / 2, rail_bottom)
    for top in dummy_tops:
        canvas.via_row(top.left + 0.1, top.right - 0.1, top.center().y)
        canvas.box(METAL2, top.left, top.bottom - 0.05, top.right, rail_bottom)

    # Run each CS column up to its pin on the top edge
    for net, (x, y) in columns.items():
        canvas.box(METAL4, x - CS_WIDTH / 2, y, x + CS_WIDTH / 2, height)
        canvas.pin(net, x - CS_WIDTH / 2, height - PIN, x + CS_WIDTH / 2, height, METAL4)
    return cell, canvas.pins


if __name__ == "__main__":
    write_wrapper(draw, WRAPPER_NAME)
