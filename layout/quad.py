# LO switching quad layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kit import CONTACT, GATPOLY, METAL1, METAL2, METAL3, VIA, VIA1, VIA2, Canvas, via_array, write_wrapper  # noqa: E402

CELL_NAME = "quad"
WRAPPER_NAME = "henmo_quad_alone"

# Kit nmos PCell geometry, in um
PITCH = 0.51
FINGER = 2.0
LENGTH = 0.13
GATE_START = 0.34
STRIP_START = 0.15
STRIP = 0.16
EDGE = 0.3
UNIT_FINGERS = 5
UNIT_WIDTH = UNIT_FINGERS * PITCH + EDGE
DUMMY_WIDTH = PITCH + EDGE
END_CAP = 0.18

# Metal1 and Metal2 pads on every Via1
LANDING = 0.29

# Each row reads dummy, A, B, B, A, dummy, and the flag marks a unit whose left end is a source
UNITS = [("A", True), ("B", False), ("B", True), ("A", False)]
UNIT_GAP = 0.21
ROW_WIDTH = 2 * DUMMY_WIDTH + 4 * UNIT_WIDTH + 2 * UNIT_GAP - 3 * EDGE

# Drain and gate nets of the A and B columns in each row
ROWS = {
    "SP": {"A": ("IFP", "LOPG"), "B": ("IFN", "LONG")},
    "SN": {"A": ("IFP", "LONG"), "B": ("IFN", "LOPG")},
}

# Floor plan across, from the left edge, in um
# The source risers stand outside the substrate ring, so the ring shields them from the LO risers inside it.
SOURCE_RISER = (0.2, 0.9)
TIE_COLUMN = (1.3, 1.9)
LO_RISERS = {"LONG": (2.2, 2.6), "LOPG": (3.0, 3.4)}
ROW_X = 3.8
WIDTH = 2 * ROW_X + ROW_WIDTH
CENTRE = WIDTH / 2

# Floor plan up, in um
SN_ROW_Y = 2.4
SP_ROW_Y = SN_ROW_Y + FINGER + 0.8
VSS_RAIL = (0.0, 0.85)
BOTTOM_TIE = (0.15, 0.75)
SN_BUS = (SN_ROW_Y + FINGER - 0.25, SN_ROW_Y + FINGER + 0.25)
SP_BUS = (SP_ROW_Y - 0.25, SP_ROW_Y + 0.25)
SP_TOP = SP_ROW_Y + FINGER
SHIELD = (SP_TOP + 1.55, SP_TOP + 1.85)
IFP_BUS = (SP_TOP + 2.35, SP_TOP + 2.85)
IFN_BUS = (SP_TOP + 3.15, SP_TOP + 3.65)
TOP_TIE = (IFN_BUS[1] + 0.45, IFN_BUS[1] + 1.05)
COLUMN_TOP = TOP_TIE[1]
HEIGHT = TOP_TIE[1] + 0.8
PIN = 0.8

# IF risers, as far either side of the centre as the load columns above
IF_TAP = 1.5
IF_RISER = 1.6

# Source buses spread over their rows, with Via1 rows up each source strip
SP_SPREAD = (SP_BUS[0], SP_TOP - 0.1)
SN_SPREAD = (SN_ROW_Y + 0.1, SN_BUS[1])
SP_VIA_ROWS = (SP_ROW_Y, SP_ROW_Y + 0.57, SP_ROW_Y + 1.13, SP_ROW_Y + 1.7)
SN_VIA_ROWS = (SN_ROW_Y + FINGER, SN_ROW_Y + FINGER - 0.57, SN_ROW_Y + FINGER - 1.13, SN_ROW_Y + FINGER - 1.7)
STRAP_START = 4.2

# Gate contacts sit 0.35 um outside each row under the near gate line, and the far line lies 0.7 um beyond
GATE_OFFSET = 0.35
FAR_OFFSET = 1.05
LINE = 0.4


class QuadCanvas(Canvas):
    def via1(self, x, y):
        super().via1(x, y)
        self.square(METAL1, x, y, LANDING)
        self.square(METAL2, x, y, LANDING)


def mirror(x):
    return WIDTH - x


def nmos(width, fingers):
    return {"w": f"{width:g}u", "l": f"{LENGTH:g}u", "ng": str(fingers)}


def unit_positions():
    # Units that meet on a source share its strip, the others keep the minimum Activ space
    positions = []
    x = ROW_X + PITCH
    for column, left_source in UNITS:
        if positions:
            shared = previous_right_source and left_source
            x += UNIT_WIDTH - EDGE if shared else UNIT_WIDTH + UNIT_GAP
        positions.append((x, column, left_source))
        previous_right_source = left_source == (UNIT_FINGERS % 2 == 0)
    return positions


def strips():
    # List strip centres with their role, shared strips once
    found = {}
    for x, column, left_source in unit_positions():
        for index in range(UNIT_FINGERS + 1):
            role = "S" if (index % 2 == 0) == left_source else "D"
            found[round(x + STRIP_START + PITCH * index, 3)] = (role, column, index)
    return found


def gate_span(x):
    return x + GATE_START, x + GATE_START + PITCH * (UNIT_FINGERS - 1) + LENGTH


def row_side(row):
    # Face the gates outward, above the SP row and below the SN row
    if row == "SP":
        return SP_TOP, 1
    return SN_ROW_Y, -1


def draw_devices(canvas):
    for y in (SN_ROW_Y, SP_ROW_Y):
        canvas.place("nmos", nmos(FINGER, 1), ROW_X, y)
        for x, _, _ in unit_positions():
            canvas.place("nmos", nmos(FINGER * UNIT_FINGERS, UNIT_FINGERS), x, y)
        canvas.place("nmos", nmos(FINGER, 1), mirror(ROW_X + DUMMY_WIDTH), y)


def draw_gates(canvas):
    lines = {}
    for row, nets in ROWS.items():
        edge, side = row_side(row)
        strap = (edge + side * END_CAP, edge + side * (END_CAP + 0.34))
        contact_y = edge + side * GATE_OFFSET
        far_y = edge + side * FAR_OFFSET
        near_net = "LOPG"
        spans = {}

        # Strap each unit's fingers and drop its interior source positions to a gate line
        layout_strips = strips()
        for x, column, _ in unit_positions():
            left, right = gate_span(x)
            canvas.box(GATPOLY, left, strap[0], right, strap[1])
            net = nets[column][1]
            for centre, (role, _, _) in layout_strips.items():
                if role != "S" or not left < centre < right:
                    continue
                canvas.contact(centre, contact_y)
                line_y = contact_y if net == near_net else far_y
                # Pads run 0.05 um past the via outward, because a bare landing is under the Metal1 area minimum
                inner = contact_y - side * LANDING / 2
                outer = line_y + side * (LANDING / 2 + 0.05)
                canvas.box(METAL1, centre - LANDING / 2, inner, centre + LANDING / 2, outer)
                canvas.via1(centre, line_y)
                low, high = spans.get(net, (centre, centre))
                spans[net] = (min(low, centre), max(high, centre))

        for net, (low, high) in spans.items():
            line_y = contact_y if net == near_net else far_y
            lines[(row, net)] = (line_y, low, high)

        # Tie each dummy gate to the substrate column beside it
        for dummy_x, outward in ((ROW_X, -1), (mirror(ROW_X + DUMMY_WIDTH), 1)):
            finger = (dummy_x + GATE_START, dummy_x + GATE_START + LENGTH)
            if outward < 0:
                pad = (dummy_x - 0.07, finger[1])
                contact_x = dummy_x + CONTACT / 2
                bar = (TIE_COLUMN[1] - 0.3, contact_x + CONTACT / 2 + 0.05)
            else:
                pad = (finger[0], dummy_x + DUMMY_WIDTH + 0.07)
                contact_x = dummy_x + DUMMY_WIDTH - CONTACT / 2
                bar = (contact_x - CONTACT / 2 - 0.05, mirror(TIE_COLUMN[1] - 0.3))
            canvas.box(GATPOLY, pad[0], strap[0], pad[1], strap[1])
            canvas.contact(contact_x, contact_y)
            canvas.box(METAL1, bar[0], contact_y - LANDING / 2, bar[1], contact_y + LANDING / 2)
    return lines


def draw_gate_lines(canvas, lines, pins):
    half = LINE / 2

    # Run every gate line between its risers on both sides, over every drain strip
    # LOPG is the near line of both rows, so SP and SN see the same LO net beside them.
    for (row, net), (y, _, _) in lines.items():
        start = LO_RISERS[net][0]
        # Both LO pins are on the left edge, on the lines above the SP row
        if row == "SP":
            start = 0.0
        canvas.box(METAL2, start, y - half, mirror(LO_RISERS[net][0]), y + half)

    # Join the lines above and below on Metal3 risers, mirrored on both sides
    for net, (left, right) in LO_RISERS.items():
        top = lines[("SP", net)][0]
        bottom = lines[("SN", net)][0]
        for x in ((left + right) / 2, mirror((left + right) / 2)):
            canvas.box(METAL3, x - (right - left) / 2, bottom - half, x + (right - left) / 2, top + half)
            for y in (top, bottom):
                canvas.square(VIA2, x, y, VIA)

    # Open the pins on the left edge, the lower one grown down and the upper one up
    lopg = lines[("SP", "LOPG")][0]
    long = lines[("SP", "LONG")][0]
    lower, upper = sorted((lopg, long))
    boxes = {
        lower: canvas.box(METAL2, 0.0, lower + half - PIN, PIN, lower + half),
        upper: canvas.box(METAL2, 0.0, upper - half, PIN, upper - half + PIN),
    }
    pins["LOPG"] = [(METAL2, boxes[lopg])]
    pins["LONG"] = [(METAL2, boxes[long])]


def draw_sources(canvas, pins):
    layout_strips = strips()
    sources = [centre for centre, (role, _, _) in layout_strips.items() if role == "S"]
    outer = [ROW_X + STRIP_START, mirror(ROW_X + STRIP_START)]
    centres = sorted(sources + outer)

    # Land every source strip on its own bus at four points up the row
    for bus, rows in ((SP_BUS, SP_VIA_ROWS), (SN_BUS, SN_VIA_ROWS)):
        for y in rows:
            for x in centres:
                canvas.via1(x, y)

    # Run the buses out through the ring to the risers, SP on the left and SN on the right
    first, last = centres[0] - LANDING / 2 - 0.1, centres[-1] + LANDING / 2 + 0.1
    canvas.box(METAL2, SOURCE_RISER[0], SP_BUS[0], last, SP_BUS[1])
    canvas.box(METAL2, first, SN_BUS[0], mirror(SOURCE_RISER[0]), SN_BUS[1])

    # Spread each bus over its own row on Metal2 and Metal3
    # A narrow bus fed from one end leaves the middle units on a different source level from
    # the end ones, which ABBA does not cancel, and that becomes IF offset.
    for low, high in (SP_SPREAD, SN_SPREAD):
        canvas.box(METAL2, first, low, last, high)
        canvas.box(METAL3, STRAP_START, low, mirror(STRAP_START), high)
        x = STRAP_START + 0.3
        while x < mirror(STRAP_START) - 0.25:
            for y in (low + 0.3, (low + high) / 2, high - 0.3):
                canvas.square(VIA2, x, y, VIA)
            x += 0.51

    # Drop both risers to their pins on the bottom edge
    for net, left, bus in (("SP", SOURCE_RISER[0], SP_BUS), ("SN", mirror(SOURCE_RISER[1]), SN_BUS)):
        width = SOURCE_RISER[1] - SOURCE_RISER[0]
        canvas.box(METAL2, left, 0.0, left + width, bus[1])
        pin = canvas.box(METAL2, left, 0.0, left + width, PIN)
        pins[net] = [(METAL2, pin)]


def draw_drains(canvas, pins):
    layout_strips = strips()
    spans = {}

    # Carry every drain strip from the SN row through the SP row to its IF bus
    # The strips also run below the SN row past both gate lines, so that the gate pads of both rows see the same drains.
    bottom = SN_ROW_Y - FAR_OFFSET - LINE / 2
    for centre, (role, column, _) in layout_strips.items():
        if role != "D":
            continue
        net = ROWS["SP"][column][0]
        bus = IFP_BUS if net == "IFP" else IFN_BUS
        y = sum(bus) / 2
        canvas.box(METAL1, centre - STRIP / 2, bottom, centre + STRIP / 2, y)
        canvas.via1(centre, y)
        low, high = spans.get(net, (centre, centre))
        spans[net] = (min(low, centre), max(high, centre))

    # Lay each IF bus over its own strips only
    for net, bus in (("IFP", IFP_BUS), ("IFN", IFN_BUS)):
        low, high = spans[net]
        canvas.box(METAL2, low - 0.25, bus[0], high + 0.25, bus[1])

    # Take IFN and IFP up on Metal3 risers at mirror positions about the centre, under the load columns
    for net, bus, x in (("IFN", IFN_BUS, CENTRE - IF_TAP), ("IFP", IFP_BUS, CENTRE + IF_TAP)):
        via_array(canvas, x, sum(bus) / 2, 2, 3, columns=4, rows=1)
        canvas.box(METAL3, x - IF_RISER / 2, bus[0], x + IF_RISER / 2, HEIGHT)
        pin = canvas.box(METAL3, x - IF_RISER / 2, HEIGHT - PIN, x + IF_RISER / 2, HEIGHT)
        pins[net] = [(METAL3, pin)]


def draw_ties(canvas, pins):
    inner = TIE_COLUMN[1] + 0.4
    columns = [TIE_COLUMN, (mirror(TIE_COLUMN[1]), mirror(TIE_COLUMN[0]))]
    metal = (TIE_COLUMN[0] + 0.08, TIE_COLUMN[1] - 0.08)

    # Ring the quad with substrate ties, the IF buses inside
    for left, right in columns:
        canvas.tie(left, BOTTOM_TIE[0], right, COLUMN_TOP)
        canvas.box(METAL1, left + 0.08, BOTTOM_TIE[0] + 0.08, right - 0.08, COLUMN_TOP - 0.08)
    for low, high in (BOTTOM_TIE, TOP_TIE):
        canvas.tie(inner, low, mirror(inner), high)
        canvas.box(METAL1, metal[0], low + 0.08, mirror(metal[0]), high - 0.08)

    # Shield the IF buses from the gate lines below them
    canvas.box(METAL2, metal[0], SHIELD[0], mirror(metal[0]), SHIELD[1])
    for x in (sum(metal) / 2, mirror(sum(metal) / 2)):
        canvas.square(VIA1, x, sum(SHIELD) / 2, VIA)

    # Strap the bottom row to the VSS rail
    rail = canvas.box(METAL2, TIE_COLUMN[0] + 0.2, VSS_RAIL[0], mirror(TIE_COLUMN[0] + 0.2), VSS_RAIL[1])
    y = sum(BOTTOM_TIE) / 2
    x = inner + 0.3
    while x < mirror(inner + 0.3) + 0.01:
        canvas.via1(x, y)
        x += 0.6
    pins["VSS"] = [(METAL2, rail)]


def draw(layout):
    cell = layout.create_cell(CELL_NAME)
    canvas = QuadCanvas(layout, cell)
    pins = {}
    draw_devices(canvas)
    lines = draw_gates(canvas)
    draw_gate_lines(canvas, lines, pins)
    draw_sources(canvas, pins)
    draw_drains(canvas, pins)
    draw_ties(canvas, pins)
    return cell, pins


if __name__ == "__main__":
    write_wrapper(draw, WRAPPER_NAME)
