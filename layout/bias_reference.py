# Bias reference and mirrors layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kit import METAL1, METAL2, METAL3, METAL4, NWELL, write_wrapper  # noqa: E402
from wiring import TRACK, Drawing  # noqa: E402

CELL_NAME = "bias_reference"
WRAPPER_NAME = "bias_reference_check"
PSD = (14, 0)

# Mirror row: 12 um fingers at L 0.5 um like the tail units, sources down to the tie, drains up
MIRROR_Y = 2.0
MIRRORS = [
    ("XNBP", "nmos", {"w": "6u", "l": "0.5u", "ng": "1"}, 1.6, ("VSS", "VBP"), ("VBN",)),
    ("dummy", "nmos", {"w": "12u", "l": "0.5u", "ng": "1"}, 3.3, ("VSS", "VSS"), ("VSS",)),
    ("XNBD dummy", "nmos", {"w": "24u", "l": "0.5u", "ng": "2"}, 4.98, ("DBD", "VSS", "VSS"), ("VBN", "VSS")),
    ("XNT dummy", "nmos", {"w": "24u", "l": "0.5u", "ng": "2"}, 7.54, ("TRF", "VSS", "VSS"), ("VBN", "VSS")),
    ("XNB", "nmos", {"w": "48u", "l": "1u", "ng": "4"}, 10.1, ("TRF", "VDD", "TRF", "VDD", "TRF"), ("XA",) * 4),
    ("XNA", "nmos", {"w": "1.5u", "l": "1u", "ng": "1"}, 16.42, ("XA", "VSS"), ("XA",)),
]

# Drains that run straight up into their cascodes
LINKS = {("XNBD dummy", 0), ("XNT dummy", 0)}

# Small row: cascodes over their mirrors' drains, the replica PMOS, then the enable switches, gates up
SMALL_Y = 18.75
SMALL = [
    ("XCBD", "nmos", {"w": "3.3u", "l": "0.13u"}, 4.98, ("DBD", "VBD"), "VRF"),
    ("XREFC", "nmos", {"w": "3.3u", "l": "0.13u"}, 6.23, ("VBN", "DREF"), "VRF"),
    ("XNRF", "nmos", {"w": "3.3u", "l": "0.13u"}, 7.54, ("TRF", "VRF"), "VRF"),
    ("XPBP", "pmos", {"w": "1u", "l": "0.5u"}, 9.0, ("VBP", "VDD"), "VBP"),
    ("XPRF", "pmos", {"w": "1u", "l": "0.5u"}, 10.68, ("VRF", "VDD"), "VBP"),
    ("XPA", "pmos", {"w": "1u", "l": "0.5u"}, 12.36, ("XA", "VDD"), "VBP"),
    ("XIP", "pmos", {"w": "1u", "l": "0.13u"}, 14.04, ("ENB", "VDD"), "EN"),
    ("XOFFD", "pmos", {"w": "0.5u", "l": "0.13u"}, 15.35, ("VBD", "VDD"), "EN"),
    ("XOFFP", "pmos", {"w": "0.5u", "l": "0.13u"}, 16.66, ("VBP", "VDD"), "EN"),
    ("XIN", "nmos", {"w": "0.5u", "l": "0.13u"}, 19.65, ("ENB", "VSS"), "EN"),
    ("XSREF", "nmos", {"w": "4u", "l": "0.13u"}, 20.96, ("IREF", "VBN"), "EN"),
    ("XOFFN", "nmos", {"w": "0.5u", "l": "0.13u"}, 22.27, ("VBN", "VSS"), "ENB"),
]

# DAC bias diode: thirteen 8 um fingers at L 2 um in the top row, gates down, strips up
DIODE_X = 0.6
DIODE_Y = 26.2
DIODE = {"w": "104u", "l": "2u", "ng": "13"}

# Tracks by height: under the mirrors, between the rows, above the small row and over the diode
GATE_Y = MIRROR_Y - 0.38
LOWER = {"TRF": 14.55, "VDD": 15.15}
UPPER = {"VDD": 15.75, "VSS": 15.75, "VBN": 16.35, "VBD": 16.95, "IREF": 16.95,
         "VRF": 17.55, "XA": 17.55, "ENB": 17.55, "VBP": 18.15}
GATES = 23.7
DIODE_GATE = DIODE_Y - 0.38
TOP_TRACKS = {"VDD": 34.8, "VBD": 35.4}
HEIGHT = 35.9

# Ties and the one n-well of the PMOS
# The bottom tie is split after XNT, so the VBN mirrors' sources on its left part return through
# their own wiring in the block and share none of it with the rest of the group.
MIRROR_TIE = (0.3, 0.55, 9.75, 1.25)
BOTTOM_TIE = (10.15, 0.55, 24.3, 1.25)
LEFT_TIE = (0.3, 1.75, 1.0, 24.0)
RIGHT_TIE = (23.6, 1.75, 24.3, 24.0)
WELL_TIE = (18.0, SMALL_Y, 19.0, SMALL_Y + 2.0)
SMALL_WELL = (8.69, SMALL_Y - 0.31, 19.31, DIODE_Y)

# The small PMOS sit closer than the pSD space, so one pSD covers them all
SMALL_PSD = (8.82, SMALL_Y - 0.3, 17.65, SMALL_Y + 1.3)

# Metal3 columns between the track levels, each over a strip or between two pads of its net
VBD_RISER = 5.64
VBN_RISER = 7.0
VRF_RISER = 8.2
VBP_RISER = 9.15
XA_RISER = 12.51
VDD_LINK = 14.0
VDD_RISER = 17.32
ENB_RISER = 22.525
RISERS = [
    (VBN_RISER, GATE_Y, UPPER["VBN"]),
    (XA_RISER, GATE_Y, UPPER["XA"]),
    (VDD_LINK, LOWER["VDD"], UPPER["VDD"]),
    (VRF_RISER, UPPER["VRF"], GATES),
    (VBP_RISER, UPPER["VBP"], GATES),
    (ENB_RISER, UPPER["ENB"], GATES),
    (VBD_RISER, UPPER["VBD"], TOP_TRACKS["VBD"]),
    (VDD_RISER, UPPER["VDD"], TOP_TRACKS["VDD"]),
]
EN_X = 19.0
IREF_X = 21.11
VBD_X = 10.0
VDD_X = 28.0
VBN_X = 4.6
VRF_X = 10.0
VSS_X = 23.95

# DREF leaves the cascode's source in the free band over the small row, on Metal4 to the right edge
DREF_Y = 20.4
DREF_LINE = 0.6

# EN antenna diode in the small row's n-well over XOFFD's gate column, with Metal1 around its contacts (M1.c1)
# It is the P+ kind, because Magic's resistance extraction crashes on a dantenna.
ANTENNA = {"w": "0.78u", "l": "0.78u"}
ANTENNA_SIZE = 0.78
ANTENNA_Y = 24.2
ANTENNA_METAL = 0.05


def draw_mirrors(canvas, spans):
    bottom = BOTTOM_TIE[3]
    for name, kind, params, x, nets, gates in MIRRORS:
        device = canvas.device(kind, params, x, MIRROR_Y)

        # Contact each gate below the row, dummy gates straight down to the tie
        for finger, net in enumerate(gates):
            y, (pad,) = canvas.gates(device, [finger], -1)
            if net == "VSS":
                canvas.vline(METAL1, pad, bottom - 0.15, y, 0.3)
                continue
            canvas.gate_via(pad, y)
            spans.setdefault(("gate", net), []).append(pad)

        # Sources down to the tie, drains up to their tracks or cascodes, XA down to the gate line
        for strip, net in enumerate(nets):
            if (name, strip) in LINKS:
                canvas.extend(device, strip, SMALL_Y)
            if net == "VSS":
                canvas.extend(device, strip, bottom - 0.1)
            elif net == "XA":
                spans[("gate", net)].append(canvas.drop(device, strip, GATE_Y))
            elif net in LOWER:
                spans.setdefault(("lower", net), []).append(canvas.drop(device, strip, LOWER[net]))
            elif net == "VBP":
                spans.setdefault(("upper", net), []).append(canvas.drop(device, strip, UPPER[net]))


def draw_small(canvas, spans):
    for name, kind, params, x, nets, gate in SMALL:
        device = canvas.device(kind, dict(params, ng="1"), x, SMALL_Y)
        canvas.devices[name] = device

        # Gates up to the gate line, strips down to the tracks
        y, (pad,) = canvas.gates(device, [0], 1)
        canvas.gate_via(pad, y, to=GATES)
        spans.setdefault(("gates", gate), []).append(pad)
        for strip, net in enumerate(nets):
            if net in ("DBD", "DREF") or (net == "TRF" and name == "XNRF"):
                continue
            spans.setdefault(("upper", net), []).append(canvas.drop(device, strip, UPPER[net]))


def draw_dref(canvas, width):
    # Lift the cascode's source to Metal4 and run it to the right edge
    device = canvas.devices["XREFC"]
    x = device.centre(1)
    canvas.stack(x, DREF_Y, 1, 4)
    canvas.hline(METAL4, DREF_Y, x, width - DREF_LINE / 2, DREF_LINE)
    canvas.pin("DREF", METAL4, width - 0.8, DREF_Y - DREF_LINE / 2, width, DREF_Y + DREF_LINE / 2)


def draw_antenna(canvas):
    # Centre the diode over the switch's gate pad and run the pad's Metal1 up into it
    x = canvas.devices["XOFFD"].gates[0].center().x
    left = x - ANTENNA_SIZE / 2
    canvas.device("dpantenna", ANTENNA, left, ANTENNA_Y)
    canvas.box(METAL1, left - ANTENNA_METAL, ANTENNA_Y - ANTENNA_METAL, left + ANTENNA_SIZE + ANTENNA_METAL,
               ANTENNA_Y + ANTENNA_SIZE + ANTENNA_METAL)
    canvas.vline(METAL1, x, GATES, ANTENNA_Y, 0.3)


def draw_diode(canvas, spans):
    device = canvas.device("pmos", DIODE, DIODE_X, DIODE_Y)
    fingers = list(range(len(device.gates)))
    y, pads = canvas.gates(device, fingers, -1)
    for pad in pads:
        canvas.gate_via(pad, y)
    canvas.track(DIODE_GATE, min(pads), max(pads))
    for strip in range(len(device.strips)):
        net = "VDD" if strip % 2 == 0 else "VBD"
        spans.setdefault(("top", net), []).append(canvas.drop(device, strip, TOP_TRACKS[net]))

        # Run the VDD strips on to the top edge, where the block joins them to its rail
        if net == "VDD":
            box = device.strips[strip]
            canvas.box(METAL1, box.left, TOP_TRACKS[net], box.right, HEIGHT)
    return device


def draw(layout):
    cell = layout.create_cell(CELL_NAME)
    canvas = Drawing(layout, cell)
    canvas.devices = {}
    spans = {}
    draw_mirrors(canvas, spans)
    draw_small(canvas, spans)
    draw_antenna(canvas)
    diode = draw_diode(canvas, spans)
    width = diode.active.right + 0.4
    draw_dref(canvas, width)

    # Ties, and one n-well over the PMOS rows
    for tie in (MIRROR_TIE, BOTTOM_TIE, LEFT_TIE, RIGHT_TIE):
        canvas.tie(*tie)
    for tie in (LEFT_TIE, RIGHT_TIE):
        canvas.box(METAL1, tie[0] + 0.1, BOTTOM_TIE[3] - 0.2, tie[2] - 0.1, tie[1] + 0.3)
    canvas.place("ntap1", {"w": f"{WELL_TIE[2] - WELL_TIE[0]:g}u", "l": f"{WELL_TIE[3] - WELL_TIE[1]:g}u"},
                 WELL_TIE[0], WELL_TIE[1])
    canvas.box(NWELL, *SMALL_WELL)
    canvas.box(PSD, *SMALL_PSD)
    canvas.box(NWELL, DIODE_X - 0.31, DIODE_Y - 0.31, diode.active.right + 0.31, diode.active.top + 0.31)

    # Join the well tie to VDD and the right tie column to VSS on the upper tracks
    well_x = (WELL_TIE[0] + WELL_TIE[2]) / 2
    canvas.vline(METAL1, well_x, UPPER["VDD"], WELL_TIE[1] + 0.3, 0.3)
    canvas.via(1, well_x, UPPER["VDD"])
    spans[("upper", "VDD")].append(well_x)
    canvas.via(1, VSS_X, UPPER["VSS"])
    spans[("upper", "VSS")].append(VSS_X)

    # Extend the tracks that carry a riser or leave the group
    spans[("gates", "VRF")].append(VRF_RISER)
    spans[("gates", "VBP")].append(VBP_RISER)
    spans[("upper", "ENB")].append(ENB_RISER)
    spans[("upper", "VBP")].append(width - TRACK / 2)
    spans[("top", "VDD")].append(width - TRACK / 2)
    spans[("top", "VBD")].append(VBD_X)

    # Lay every track over its span
    heights = {"lower": LOWER, "upper": UPPER, "top": TOP_TRACKS}
    for (level, net), xs in spans.items():
        y = heights[level][net] if level in heights else {"gate": GATE_Y, "gates": GATES}[level]
        canvas.track(y, min(xs), max(xs))

    # Join the levels on Metal3
    for x, low, high in RISERS:
        canvas.riser(x, low, high)
    canvas.via(2, VBD_RISER, DIODE_GATE)

    # Leave on the bottom edge for the channel, on the top edge for the DAC and the pins
    for net, x, y in (("VBN", VBN_X, GATE_Y), ("VRF", VRF_X, UPPER["VRF"]), ("EN", EN_X, GATES)):
        canvas.via(2, x, y)
        canvas.lead(net, METAL3, x, y, 0.0)
    tie_y = (BOTTOM_TIE[1] + BOTTOM_TIE[3]) / 2
    canvas.stack(VSS_X, tie_y, 1, 3)
    canvas.lead("VSS", METAL3, VSS_X, tie_y, 0.0)
    for net, x, y in (("EN", EN_X, GATES), ("IREF", IREF_X, UPPER["IREF"]), ("VBD", VBD_X, TOP_TRACKS["VBD"]),
                      ("VDD", VDD_X, TOP_TRACKS["VDD"])):
        if net != "EN":
            canvas.via(2, x, y)
        canvas.lead(net, METAL3, x, y, HEIGHT)

    # VBP and VDD on the right edge
    for net, y in (("VBP", UPPER["VBP"]), ("VDD", TOP_TRACKS["VDD"])):
        canvas.pin(net, METAL2, width - 0.8, y - 0.19, width, y + 0.19)
    return cell, canvas.pins


if __name__ == "__main__":
    write_wrapper(draw, WRAPPER_NAME, pin_shapes=True)
