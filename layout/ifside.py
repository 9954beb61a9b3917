# HENMO IF side layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kit import GATPOLY, METAL1, METAL2, METAL3, NWELL, VIA, VIA2, Canvas, Device, write_wrapper  # noqa: E402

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

# Loads: dummy, A, B, B, A, dummy, each load two series segments of 3.865 um
# Two segments carry one more pair of 17.5 ohm heads than one body of 8 um, so each is
# 3.865 um long to keep 1.07 kohm.
LOAD_LENGTH = 3.865
LOAD_PITCH = 3.0
LOAD_LEFT = 0.2
LOAD_BOTTOM = 2.9
SEGMENTS = ("VDD", "A", "B", "B", "A", "VDD")
# Nets of the bottom heads; the top heads of each load's pair are joined
BOTTOM_NETS = ("VDD", "VDD", "IFN", "VDD", "IFP", "VDD")
VDD_LINE = (2.22, 2.82)
IFP_RUN = (0.3, 0.8)
IFN_RUN = (1.2, 1.6)
DAC_LEFT = LOAD_LEFT + 6 * LOAD_PITCH
DAC_BOTTOM = 1.4
WIDTH = DAC_LEFT + 8.6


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

    def pin(self, net, x0, y0, x1, y1):
        box = self.box(METAL2, x0, y0, x1, y1)
        self.pins.setdefault(net, []).append((METAL2, box))


def draw_loads(canvas):
    heads = []
    for index, net in enumerate(SEGMENTS):
        x = LOAD_LEFT + index * LOAD_PITCH
        body = canvas.place("rppd", {"w": "2u", "l": f"{LOAD_LENGTH:g}u"}, x, LOAD_BOTTOM)
        bottom, top = body.strips[0], body.strips[1]
        heads.append((bottom, top))

        # Short each dummy across its body, so that it carries VDD down to the bottom line
        if net == "VDD":
            centre = bottom.center().x
            canvas.box(METAL1, centre - 0.3, bottom.bottom, centre + 0.3, top.top)

    # Join the top heads of each load's two segments
    canvas.box(METAL1, heads[2][1].left, heads[2][1].bottom, heads[3][1].right, heads[2][1].top)
    for index in (1, 4):
        top = heads[index][1]
        canvas.via_row(top.left + 0.1, top.right - 0.1, top.center().y)
    link = heads[1][1]
    canvas.box(METAL2, link.left, link.bottom - 0.05, heads[4][1].right, link.top + 0.05)

    # Feed VDD to the bottom heads on Metal3
    for index, net in enumerate(BOTTOM_NETS):
        if net != "VDD":
            continue
        bottom = heads[index][0]
        y = bottom.center().y
        for x in (bottom.left + 0.5, bottom.right - 0.5):
            canvas.via1(x, y)
            canvas.box(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            canvas.square(VIA2, x, y, VIA)
    first, last = heads[0][0], heads[-1][0]
    canvas.box(METAL3, first.left + 0.1, VDD_LINE[0], last.right - 0.1, VDD_LINE[1])

    # Drop IFP and IFN from their bottom heads to the pins on the bottom edge
    pins = {}
    for net in ("IFP", "IFN"):
        bottom = heads[BOTTOM_NETS.index(net)][0]
        centre = bottom.center().x
        canvas.via_row(bottom.left + 0.1, bottom.right - 0.1, bottom.center().y)
        canvas.box(METAL2, bottom.left, bottom.bottom - 0.05, bottom.right, bottom.top + 0.05)
        canvas.box(METAL2, centre - PIN / 2, PIN, centre + PIN / 2, bottom.top)
        canvas.pin(net, centre - PIN / 2, 0, centre + PIN / 2, PIN)
        pins[net] = centre

    # Take the dummies' top heads up for the VDD rail
    tops = [heads[0][1], heads[-1][1]]
    for top in tops:
        canvas.via_row(top.left + 0.1, top.right - 0.1, top.center().y)
    return pins, tops


def draw_switches(canvas, width):
    ifp_x, ifn_x = DAC_LEFT + 0.2, DAC_LEFT + 1.0
    pmos_x = DAC_LEFT + 2.0
    gate_x = pmos_x + 2.89
    nmos_x = gate_x + 0.41
    tie_x = nmos_x + 1.3
    bus_left, bus_right = tie_x + 0.08, tie_x + 0.92

    bottom = DAC_BOTTOM
    pmos_right = pmos_x
    previous = None
    bars = {}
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

        # Join the drains in the line to the right edge
        drain_y = bottom + 0.15
        drains = [pmos.centre(strip) for strip in range(1, len(pmos.strips), 2)]
        if nmos:
            drains.append(nmos.centre(0))
        for x in drains:
            canvas.drain_via(x, drain_y)
        canvas.box(METAL2, min(drains) - 0.145, bottom + 0.005, width, bottom + 0.295)
        canvas.pin(drain_net, width - PIN, bottom + 0.005, width, bottom + 0.805)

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

    # Draw the substrate tie column, its Metal1 the VSS bus down to the VSS pin
    top = bottom + 1.0
    canvas.place("ptap1", {"w": "1u", "l": f"{top - 0.3:.3f}u"}, tie_x, 0.3)
    canvas.box(METAL1, bus_left, 0.3, bus_right, top)
    canvas.via_row(bus_left, bus_right, 0.55)
    canvas.pin("VSS", bus_left, 0, bus_left + PIN, PIN)
    return ifp_x, ifn_x, tie


def draw(layout):
    cell = layout.create_cell(CELL_NAME)
    canvas = SideCanvas(layout, cell)
    load_pins, tops = draw_loads(canvas)
    ifp_x, ifn_x, tie = draw_switches(canvas, WIDTH)

    # Run IFP on Metal2 and IFN on Metal3 from the load pins into the DAC lines
    canvas.box(METAL2, load_pins["IFP"] - PIN / 2, IFP_RUN[0], ifp_x + 0.4, IFP_RUN[1])
    ifn_line = ifn_x + 0.2
    for x in (load_pins["IFN"], ifn_line):
        canvas.square(VIA2, x, sum(IFN_RUN) / 2, VIA)
    canvas.box(METAL3, load_pins["IFN"] - PIN / 2, IFN_RUN[0], ifn_line + 0.3, IFN_RUN[1])

    # Lay the VDD rail along the top edge, over the DAC well tie
    tie_metal = tie.strips[0]
    rail_bottom = tie_metal.bottom + 0.32
    height = rail_bottom + 1.0
    canvas.pin("VDD", 0, rail_bottom, WIDTH, height)
    canvas.via_row(tie_metal.left, tie_metal.right, (rail_bottom + tie_metal.top) / 2)

    # Take the dummies' stubs up to the rail
    for top in tops:
        canvas.box(METAL2, top.left, top.bottom - 0.05, top.right, rail_bottom)
    return cell, canvas.pins


if __name__ == "__main__":
    write_wrapper(draw, WRAPPER_NAME)
