# HENMO IF side layout

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kit import ACTIV, GATPOLY, METAL1, METAL2, NWELL, VIA, Canvas, write_wrapper  # noqa: E402

CELL_NAME = "ifside"
WRAPPER_NAME = "ifside_check"

# Via1 pitch in a row
VIA_PITCH = 0.48

# Bleed rows: 19 live fingers and one dummy finger each, 1 um wide, 0.5 um long
BLEED_FINGERS = 20
BLEED_TRACKS = ((0.02, 0.22), (0.78, 0.98))
ROW_X = 2.99
ROW_BOTTOM = 1.08
ROW_TOP = 5.92
DUMMY_X = 1.6
TIE_Y = 3.0
SP_LINK = (1.8, 2.6)
SN_LINK = (19.6, 20.4)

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
RISER = (21.05, 21.9)
STRAP_RIGHT = 20.6
LOAD_LEFT = 23.0
LOAD_PITCH = 3.0
LOAD_BOTTOM = 2.5
DAC_LEFT = 34.8
DAC_BOTTOM = 1.4
WIDTH = 43.4
IFN_RUN = (0.3, 0.8)
IFP_RUN = (1.2, 1.6)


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


class Device:
    def __init__(self, layout, cell, transform):
        self.transform = transform
        self.strips = self.boxes(layout, cell, METAL1)
        self.gates = self.boxes(layout, cell, GATPOLY)
        active = db.DBox()
        for box in self.boxes(layout, cell, ACTIV):
            active += box
        self.active = active

    def boxes(self, layout, cell, pair):
        index = layout.find_layer(*pair)
        found = set()
        if index is not None:
            for shape in cell.shapes(index).each():
                if not shape.is_text():
                    found.add(self.transform * shape.dbbox())
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def centre(self, strip):
        return self.strips[strip].center().x


def draw_bleed(canvas):
    # Place a left dummy and a 20-finger row on each level, the upper level mirrored
    rows = []
    for level, (bottom, mirror) in enumerate(((ROW_BOTTOM, False), (ROW_TOP, True))):
        params = {"w": f"{BLEED_FINGERS}u", "l": "0.5u", "ng": str(BLEED_FINGERS)}
        row = canvas.place("pmos", params, ROW_X, bottom, mirror)
        dummy = canvas.place("pmos", {"w": "1u", "l": "0.5u", "ng": "1"}, DUMMY_X, bottom, mirror)
        rows.append((level, row, dummy))

    # Share one n-well tie between the rows as their VDD bus
    canvas.place("ntap1", {"w": "19.3u", "l": "1u"}, DUMMY_X, TIE_Y)
    tie_bottom, tie_top = TIE_Y + 0.03, TIE_Y + 0.97
    canvas.box(METAL1, DUMMY_X + 0.07, tie_bottom, RISER[1], tie_top)

    # Pair the drains A B B A, the single finger of each side at the left end
    def drain_net(level, strip):
        first, second = ("SP", "SN") if level == 0 else ("SN", "SP")
        return first if (strip // 2) % 2 == 0 else second

    tracks = {}
    for level, row, dummy in rows:
        active = row.active
        inward = 1 if level == 0 else -1
        edge_near_tie = active.top if level == 0 else active.bottom
        edge_far = active.bottom if level == 0 else active.top
        tie_edge = tie_bottom if level == 0 else tie_top

        # Tie the sources and dummy diffusions to VDD
        for strip in list(range(1, BLEED_FINGERS, 2)) + [BLEED_FINGERS]:
            box = row.strips[strip]
            canvas.box(METAL1, box.left, edge_near_tie, box.right, tie_edge)
        for box in dummy.strips:
            canvas.box(METAL1, box.left, edge_near_tie, box.right, tie_edge)

        # Contact the dummy gates on the side of the tie
        pad_y = edge_near_tie + inward * 0.33
        for device, gate, left, right in ((row, row.gates[-1], row.strips[-2], row.strips[-1]),
                                          (dummy, dummy.gates[0], dummy.strips[0], dummy.strips[1])):
            gate_end = edge_near_tie + inward * 0.18
            canvas.box(GATPOLY, gate.left, gate_end, gate.right, pad_y + inward * 0.15)
            canvas.contact(gate.center().x, pad_y)
            canvas.box(METAL1, left.left, pad_y - 0.15, right.right, pad_y + 0.15)

        # Strap the live gates and run the strap out to the VBP column
        finger_end = edge_far - inward * 0.18
        strap_near = edge_far - inward * 0.48
        strap_far = edge_far - inward * 0.78
        for gate in row.gates[:-1]:
            canvas.box(GATPOLY, gate.left, finger_end, gate.right, strap_near)
        canvas.box(GATPOLY, 0.1, strap_near, STRAP_RIGHT, strap_far)
        strap_y = (strap_near + strap_far) / 2
        canvas.poly_contact(0.4, strap_y)
        canvas.via1(0.4, strap_y)

        # Drop the drains onto two tracks over the row
        # SP takes the outer track below and the inner one above, so SP and SN see the same surroundings.
        for index, (low, high) in enumerate(BLEED_TRACKS):
            if level == 0:
                y0, y1 = active.bottom + low, active.bottom + high
            else:
                y0, y1 = active.top - high, active.top - low
            net = ("SP", "SN")[index] if level == 0 else ("SN", "SP")[index]
            tracks[(level, net)] = (y0, y1)
        for strip in range(0, BLEED_FINGERS - 1, 2):
            net = drain_net(level, strip)
            y0, y1 = tracks[(level, net)]
            canvas.drain_via(row.centre(strip), (y0 + y1) / 2)

        # Run each track from its link to the last drain of its net
        for net in ("SP", "SN"):
            y0, y1 = tracks[(level, net)]
            drains = [row.centre(strip) for strip in range(0, BLEED_FINGERS - 1, 2)
                      if drain_net(level, strip) == net]
            if net == "SP":
                canvas.box(METAL2, SP_LINK[0], y0, max(drains) + 0.145, y1)
            else:
                canvas.box(METAL2, min(drains) - 0.145, y0, SN_LINK[1], y1)

    # Join the levels with the SP link on the left and the SN link on the right, ending in the pins
    upper = 1
    canvas.box(METAL2, SP_LINK[0], PIN, SP_LINK[1], tracks[(upper, "SP")][1])
    canvas.pin("SP", SP_LINK[0], 0, SP_LINK[1], PIN)
    canvas.box(METAL2, SN_LINK[0], PIN, SN_LINK[1], tracks[(upper, "SN")][1])
    canvas.pin("SN", SN_LINK[0], 0, SN_LINK[1], PIN)

    # Join both straps in the VBP column on the left edge
    canvas.pin("VBP", 0, 0.3, PIN, 6.9)

    # Cover both rows and the tie with one n-well
    right = rows[0][1].active.right + 0.31
    canvas.box(NWELL, DUMMY_X - 0.31, ROW_BOTTOM - 0.31, right, ROW_TOP + 0.31)
    return tie_bottom


def draw_loads(canvas, left):
    # Place dummy, IFP, IFN and dummy bodies side by side
    nets = ("VDD", "IFP", "IFN", "VDD")
    heads = []
    for index, net in enumerate(nets):
        body = canvas.place("rppd", {"w": "2u", "l": "8u"}, left + index * LOAD_PITCH, LOAD_BOTTOM)
        bottom, top = body.strips[0], body.strips[1]
        heads.append((net, bottom, top))

        # Drop the top heads onto the VDD bar
        canvas.via_row(top.left + 0.1, top.right - 0.1, top.center().y)

        # Short each dummy across its body
        if net == "VDD":
            centre = bottom.center().x
            canvas.box(METAL1, centre - 0.3, bottom.bottom, centre + 0.3, top.top)

    # Draw the VDD bar over the top heads
    top = heads[0][2]
    canvas.box(METAL2, left, top.bottom - 0.05, left + 3 * LOAD_PITCH + 2.0, top.top + 0.05)

    # Drop IFP on Metal2 to its pin
    _, bottom, _ = heads[1]
    centre = bottom.center().x
    canvas.via_row(bottom.left + 0.1, bottom.right - 0.1, bottom.center().y)
    canvas.box(METAL2, bottom.left, bottom.bottom - 0.05, bottom.right, bottom.top + 0.05)
    canvas.box(METAL2, centre - PIN / 2, PIN, centre + PIN / 2, bottom.top)
    canvas.pin("IFP", centre - PIN / 2, 0, centre + PIN / 2, PIN)
    ifp_x = centre - PIN / 2

    # Drop IFN on Metal1 under the IFP run, then up to its pin
    _, bottom, _ = heads[2]
    centre = bottom.center().x
    canvas.box(METAL1, centre - PIN / 2, 0.3, centre + PIN / 2, bottom.top)
    canvas.via_row(centre - PIN / 2, centre + PIN / 2, 0.55)
    canvas.pin("IFN", centre - PIN / 2, 0, centre + PIN / 2, PIN)
    ifn_x = centre - PIN / 2
    return ifp_x, ifn_x, top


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
    tie_bottom = draw_bleed(canvas)
    ifp_pin, ifn_pin, load_bar = draw_loads(canvas, LOAD_LEFT)
    ifp_x, ifn_x, tie = draw_switches(canvas, WIDTH)

    # Run IFP and IFN from the load pins into the DAC lines
    canvas.box(METAL2, ifp_pin, IFP_RUN[0], ifp_x + 0.4, IFP_RUN[1])
    canvas.box(METAL2, ifn_pin, IFN_RUN[0], ifn_x + 0.4, IFN_RUN[1])

    # Lay the VDD rail along the top edge, over the DAC well tie
    tie_metal = tie.strips[0]
    rail_bottom = tie_metal.bottom + 0.32
    height = rail_bottom + 1.0
    canvas.pin("VDD", 0, rail_bottom, WIDTH, height)
    canvas.via_row(tie_metal.left, tie_metal.right, (rail_bottom + tie_metal.top) / 2)

    # Take the bleed riser, clear of the upper dummy's contact bar, and the load riser up to the rail
    canvas.box(METAL1, RISER[0], tie_bottom, RISER[1], height - 0.1)
    canvas.via_row(RISER[0], RISER[1], rail_bottom + 0.5)
    canvas.box(METAL2, LOAD_LEFT + 3.0, load_bar.bottom - 0.05, LOAD_LEFT + 8.0, rail_bottom)
    return cell, canvas.pins


if __name__ == "__main__":
    write_wrapper(draw, WRAPPER_NAME)
