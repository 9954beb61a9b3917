# LO input network layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kit import METAL1, METAL2, METAL3, METAL4, write_wrapper  # noqa: E402
from wiring import METAL5, TOPMETAL1, TRACK, VIA4, Drawing  # noqa: E402

CELL_NAME = "bias_lo"
WRAPPER_NAME = "bias_lo_check"

# Coupling capacitors stacked on the left, mirrored about the LO axis
CAP = 25.8
MARGIN = 0.6
PLATE = CAP + 2 * MARGIN
GAP = 1.0
AXIS = PLATE + GAP / 2
HEIGHT = 2 * PLATE + GAP
LINE = 0.5
LINE_OFFSET = 0.8
LINE_START = 14.0
VIA_PITCH = 0.8

# Gate resistors beside the capacitors, inner heads on VLO at the axis
GATE_RESISTOR = {"w": "0.5u", "l": "7.7u"}
RESISTOR_X = 28.5
INNER_END = 0.9
JOINT_X = RESISTOR_X + 0.25
VLO_DROP = 30.0

# Divider and replica devices in one row: PCell, parameters, strip nets, gate net
# The row stands clear of the channel that passes under this group's right part in the block.
BASE = 6.0
ROW_X = 31.0
ROW_Y = BASE + 3.0
DEVICE_GAP = 1.0
DEVICES = [
    ("XSLO", {"w": "4u", "l": "0.13u"}, ("FOOT", "VSS"), "EN"),
    ("XNLR", {"w": "6u", "l": "0.5u"}, ("VSS", "DLR"), "VBN"),
    ("XNS", {"w": "1.2u", "l": "0.5u"}, ("DS", "VSS"), "VBN"),
    ("XCLR", {"w": "1.65u", "l": "0.13u"}, ("DLR", "IFR"), "VRF"),
    ("XCS", {"w": "0.4u", "l": "0.13u"}, ("DS", "SR"), "VRF"),
    ("XNQ", {"w": "0.8u", "l": "0.13u"}, ("SR", "VLO"), "VLO"),
]

# Bent rppd bodies left to right, their l and b giving the schematic's length with the bends, and head nets
RESISTORS = [
    ("XRQ", {"w": "0.5u", "l": "28.23u", "b": "5"}, ("VLO", "VDD")),
    ("XRLR", {"w": "0.5u", "l": "10.235u", "b": "1"}, ("VDD", "IFR")),
    ("XRD1", {"w": "0.5u", "l": "28.53u", "b": "3"}, ("IFR", "SR")),
    ("XRD2", {"w": "0.5u", "l": "17.53u", "b": "3"}, ("SR", "FOOT")),
]
ARRAY_X = 31.0
ARRAY_Y = BASE + 15.0
RESISTOR_GAP = 1.0

# Tracks over the row, from the bottom up
TRACKS = {net: BASE + y for net, y in (("VSS", 9.6), ("DLR", 10.2), ("DS", 10.8), ("FOOT", 11.4), ("IFR", 12.0),
                                        ("SR", 12.6), ("VLO", 13.2), ("VDD", 13.8))}

# Substrate tie under the gate straps, and the bottom pins
TIE_Y = (BASE + 0.8, BASE + 1.4)
PIN = 0.8

# The bottom leads stop short of the group's edge, so that none passes over the RF gate tracks below.
LEAD_END = 3.0


def place_capacitors(canvas):
    capacitor = {"w": f"{CAP:g}u", "l": f"{CAP:g}u"}
    for net, bottom in (("LOP", 0.0), ("LON", PLATE + GAP)):
        canvas.device("cmim", capacitor, MARGIN, bottom + MARGIN)

        # Take the top plate to the left edge
        centre = bottom + PLATE / 2
        canvas.pin(net, TOPMETAL1, 0.0, centre - 1.0, MARGIN + 1.0, centre + 1.0)


def draw_gate_resistors(canvas, width):
    # Place the two resistors as mirror images about the axis
    lower = canvas.device("rppd", GATE_RESISTOR, RESISTOR_X, AXIS - INNER_END - 7.7)
    upper = canvas.device("rppd", GATE_RESISTOR, RESISTOR_X, AXIS + INNER_END + 7.7, mirror=True)

    # Join the inner heads on VLO and drop it to the divider's track
    inner_low = lower.strips[-1]
    inner_high = upper.strips[0]
    canvas.box(METAL1, inner_low.left, inner_low.bottom, inner_low.right, inner_high.top)
    canvas.via(1, JOINT_X, AXIS)
    canvas.hline(METAL2, AXIS, JOINT_X, VLO_DROP, TRACK)
    canvas.vline(METAL2, VLO_DROP, AXIS, TRACKS["VLO"], TRACK)

    # Tie each outer head to its capacitor's bottom plate
    for net, head, side in (("LOPG", lower.strips[0], -1), ("LONG", upper.strips[-1], 1)):
        y = head.center().y
        canvas.stack(JOINT_X, y, 1, 5)
        canvas.hline(METAL5, y, PLATE, JOINT_X, 0.6)

        # Run the gate line along the capacitor's margin to the right edge
        line_y = AXIS + side * LINE_OFFSET
        x = LINE_START
        while x < PLATE - 0.3:
            canvas.square(VIA4, x, line_y, 0.19)
            x += VIA_PITCH
        canvas.box(METAL4, LINE_START - 0.3, line_y - LINE / 2, width - PIN, line_y + LINE / 2)
        canvas.pin(net, METAL4, width - PIN, line_y - LINE / 2, width, line_y + LINE / 2)


def draw_row(canvas):
    # Place the devices, bottoms aligned
    devices = []
    x = ROW_X
    for name, params, nets, gate in DEVICES:
        device = canvas.device("nmos", dict(params, ng="1"), x, ROW_Y)
        devices.append((device, nets, gate))
        x = device.active.right + DEVICE_GAP

    # Contact the gates below the row and join each net's pads on Metal2
    spans = {}
    for device, _, gate in devices:
        y, xs = canvas.gates(device, [0], -1)
        for pad in xs:
            canvas.gate_via(pad, y)
            low, high = spans.get(gate, (pad, pad))
            spans[gate] = (min(low, pad), max(high, pad))
    for net, (low, high) in spans.items():
        canvas.track(y, low, high)

    # Raise every strip to its net's track
    reach = {}
    for device, nets, _ in devices:
        for strip, net in enumerate(nets):
            x = canvas.drop(device, strip, TRACKS[net])
            reach.setdefault(net, []).append(x)
    return devices, y, spans, reach


def draw_array(canvas, reach):
    x = ARRAY_X
    for name, params, nets in RESISTORS:
        body = canvas.device("rppd", params, x, ARRAY_Y)
        x = body.bbox.right - 0.2 + RESISTOR_GAP

        # Drop each head to its net's track on Metal3, clear of the strips rising on Metal1
        for head, net in zip((body.strips[0], body.strips[-1]), nets):
            centre = head.center()
            canvas.stack(centre.x, centre.y, 1, 3)
            canvas.riser(centre.x, TRACKS[net], centre.y)
            reach.setdefault(net, []).append(centre.x)
    return x


def draw(layout):
    cell = layout.create_cell(CELL_NAME)
    canvas = Drawing(layout, cell)
    place_capacitors(canvas)
    devices, gate_y, spans, reach = draw_row(canvas)
    right = draw_array(canvas, reach)
    width = max(right, devices[-1][0].active.right + 1.0) + 1.0
    draw_gate_resistors(canvas, width)

    # Join each net on its track, VLO from the drop on the left
    reach["VLO"].append(VLO_DROP)
    left_end = ROW_X - 0.4
    reach["VSS"].append(left_end)
    for net, xs in reach.items():
        canvas.track(TRACKS[net], min(xs), max(xs))

    # Tie VSS to the substrate strip on the left and the strip to its bottom pin
    tie_right = devices[-1][0].active.right + 0.6
    canvas.tie(ROW_X - 0.6, TIE_Y[0], tie_right, TIE_Y[1])
    canvas.via(1, left_end, TRACKS["VSS"])
    canvas.vline(METAL1, left_end, TIE_Y[0] + 0.3, TRACKS["VSS"], 0.3)
    tie_y = sum(TIE_Y) / 2
    canvas.stack(tie_right - 0.4, tie_y, 1, 3)
    canvas.lead("VSS", METAL3, tie_right - 0.4, tie_y, LEAD_END)

    # Take the gate nets from the divider down towards the bottom edge
    for net in ("EN", "VBN", "VRF"):
        low, high = spans[net]
        x = (low + high) / 2
        canvas.via(2, x, gate_y)
        canvas.lead(net, METAL3, x, gate_y, LEAD_END)

    # Close the diode of XNQ from its gate up to the VLO track
    x = spans["VLO"][0]
    canvas.riser(x, gate_y, TRACKS["VLO"])

    # Take VDD from the first head to the top edge
    x = min(reach["VDD"])
    canvas.lead("VDD", METAL3, x, TRACKS["VDD"], HEIGHT)
    return cell, canvas.pins


if __name__ == "__main__":
    write_wrapper(draw, WRAPPER_NAME, pin_shapes=True)
