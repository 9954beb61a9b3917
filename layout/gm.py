# RF transconductor layout

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kit import GATPOLY, METAL1, METAL2, METAL3, METAL4, VIA, VIA2, Canvas, via_array, write_wrapper  # noqa: E402

CELL_NAME = "gm"
WRAPPER_NAME = "gm_alone"

# Pair row: dummy, twenty two-finger units in A B B A order, dummy
PAIR_FINGER = 4.0
PAIR_PITCH = 0.51
UNIT_PITCH = 2 * PAIR_PITCH
UNITS = 20
PATTERN = "ABBA"

# Tail: two rows of 24 fingers, 12 um wide at L 0.5 um
TAIL_FINGER = 12.0
TAIL_FINGERS = 24
TAIL_PITCH = 0.88
TAIL_LENGTH = 0.5

# Each tail row is two 12-finger halves with one unit between them, on the finger grid
# with an empty slot each side: the reference unit in the lower row, a dummy in the upper.
HALF_FINGERS = TAIL_FINGERS // 2
CENTRE_SLOT = HALF_FINGERS + 1
SECOND_HALF_SLOT = HALF_FINGERS + 3
ROW_SLOTS = TAIL_FINGERS + 3

# Offsets inside a PCell: centre of its first strip, left edge of its first gate
STRIP = 0.15
GATE = 0.34

# Floor plan, in um
PAIR_X = 2.0
TAIL_X = PAIR_X + 0.15
ROW1_Y = 1.7
ROW2_Y = ROW1_Y + TAIL_FINGER + 0.8
TIE_Y = (ROW2_Y + TAIL_FINGER + 0.6, ROW2_Y + TAIL_FINGER + 2.0)
PAIR_Y = TIE_Y[1] + 3.7
TOP = PAIR_Y + 8.1
TOP_TIE = (TOP - 0.75, TOP - 0.15)

# Reference unit, and its drain: two Via1 under the row-1 TAIL strap, then up to Metal4 and out at DREF's height
REF_FINGER = TAIL_FINGER
DREF_VIA_Y = ROW1_Y + min(REF_FINGER, 9.6) - 0.75
DREF_Y = 12.9
DREF_WIDTH = 0.6

# The wider tail rows push the pair's right tie column and both risers out by this much
SHIFT = 2.7
TAIL_RISER = (PAIR_X + 22.0 + SHIFT, PAIR_X + 23.4 + SHIFT)
VSS_RISER = (PAIR_X + 23.8 + SHIFT, PAIR_X + 25.2 + SHIFT)
WIDTH = VSS_RISER[1]


def nmos(width, length, fingers):
    return {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}


def draw_pair(canvas, pins):
    x0, y0 = PAIR_X, PAIR_Y
    top = y0 + PAIR_FINGER

    # Place the dummies and the units, sharing their outer diffusion
    canvas.place("nmos", nmos(PAIR_FINGER, 0.13, 1), x0, y0)
    unit_x = [x0 + PAIR_PITCH + UNIT_PITCH * unit for unit in range(UNITS)]
    for x in unit_x:
        canvas.place("nmos", nmos(2 * PAIR_FINGER, 0.13, 2), x, y0)
    right_dummy = x0 + PAIR_PITCH + UNIT_PITCH * UNITS
    canvas.place("nmos", nmos(PAIR_FINGER, 0.13, 1), right_dummy, y0)
    sides = [PATTERN[unit % len(PATTERN)] for unit in range(UNITS)]

    # Join each unit's two gates below its drain and drop to its gate bus
    upper_bus = (y0 - 1.9, y0 - 1.1)
    lower_bus = (y0 - 3.5, y0 - 2.7)
    for x, side in zip(unit_x, sides):
        drain = x + STRIP + PAIR_PITCH
        canvas.box(GATPOLY, x + GATE, y0 - 0.52, x + GATE + PAIR_PITCH + 0.13, y0 - 0.18)
        canvas.contact(drain, y0 - 0.35)
        canvas.box(METAL1, drain - 0.13, lower_bus[0] + 0.1, drain + 0.13, y0 - 0.22)
        bus = lower_bus if side == "A" else upper_bus
        canvas.via1(drain, sum(bus) / 2)
    bus_start = 0.0
    bus_end = unit_x[-1] + STRIP + PAIR_PITCH + 0.3
    canvas.box(METAL2, bus_start, upper_bus[0], bus_end, upper_bus[1])
    canvas.box(METAL2, bus_start, lower_bus[0], bus_end, lower_bus[1])
    pins["RFPG"] = [(METAL2, db.Box(0, canvas.dbu(lower_bus[0]), canvas.dbu(1.0), canvas.dbu(lower_bus[1])))]
    pins["RFNG"] = [(METAL2, db.Box(0, canvas.dbu(upper_bus[0]), canvas.dbu(1.0), canvas.dbu(upper_bus[1])))]

    # Tie the dummy gates to the substrate columns
    left_gate = x0 + GATE
    canvas.box(GATPOLY, x0 - 0.35, y0 - 0.52, left_gate + 0.13, y0 - 0.18)
    canvas.contact(x0 - 0.17, y0 - 0.35)
    canvas.box(METAL1, x0 - 0.8, y0 - 0.48, x0 - 0.04, y0 - 0.22)
    right_edge = right_dummy + 0.81
    canvas.box(GATPOLY, right_dummy + GATE, y0 - 0.52, right_edge + 0.35, y0 - 0.18)
    canvas.contact(right_edge + 0.17, y0 - 0.35)
    canvas.box(METAL1, right_edge + 0.04, y0 - 0.48, right_edge + 0.8 + SHIFT, y0 - 0.22)

    # Strap every source strip to the TAIL line over the row
    strap = (y0 + 1.2, y0 + 2.8)
    strips = [x0 + STRIP + PAIR_PITCH * strip for strip in range(2 * UNITS + 3)]
    sources = [strips[0]] + strips[1::2] + [strips[-1]]
    for x in sources:
        canvas.box(METAL1, x - 0.105, strap[0] + 0.1, x + 0.105, strap[1] - 0.1)
        for y in (strap[0] + 0.25, strap[0] + 0.8, strap[1] - 0.25):
            canvas.via1(x, y)
    canvas.box(METAL2, x0, strap[0], TAIL_RISER[1], strap[1])

    # Raise every drain to the SN bus height, and land each on its own bus
    sp_bus = (top + 0.6, top + 1.4)
    sn_bus = (top + 2.2, top + 3.0)
    for x, side in zip(unit_x, sides):
        drain = x + STRIP + PAIR_PITCH
        bus = sp_bus if side == "A" else sn_bus
        canvas.box(METAL1, drain - 0.08, top, drain + 0.08, sum(sn_bus) / 2 + 0.145)
        canvas.box(METAL1, drain - 0.105, sum(bus) / 2 - 0.145, drain + 0.105, sum(bus) / 2 + 0.145)
        canvas.via1(drain, sum(bus) / 2)
    bus_start = unit_x[0] + STRIP + PAIR_PITCH - 0.3

    # The buses are the pins, and the risers from above land where they cross them
    pins["SP"] = [(METAL2, canvas.box(METAL2, bus_start, sp_bus[0], bus_end, sp_bus[1]))]
    pins["SN"] = [(METAL2, canvas.box(METAL2, bus_start, sn_bus[0], bus_end, sn_bus[1]))]


def draw_tail(canvas, pins):
    x0 = TAIL_X
    rows = (ROW1_Y, ROW2_Y)
    row_width = ROW_SLOTS * TAIL_PITCH + 0.3
    halves = (x0, x0 + SECOND_HALF_SLOT * TAIL_PITCH)
    centre = x0 + CENTRE_SLOT * TAIL_PITCH
    fingers = [half + TAIL_PITCH * finger + GATE for half in halves for finger in range(HALF_FINGERS)]
    fingers.append(centre + GATE)
    half_strips = [half + TAIL_PITCH * strip + STRIP for half in halves for strip in range(HALF_FINGERS + 1)]
    centre_strips = (centre + STRIP, centre + TAIL_PITCH + STRIP)

    # Place both rows, the reference unit in the lower one and its dummy in the upper one
    for y in rows:
        for half in halves:
            canvas.place("nmos", nmos(TAIL_FINGER * HALF_FINGERS, TAIL_LENGTH, HALF_FINGERS), half, y)
    canvas.place("nmos", nmos(REF_FINGER, TAIL_LENGTH, 1), centre, ROW1_Y)
    canvas.place("nmos", nmos(TAIL_FINGER, TAIL_LENGTH, 1), centre, ROW2_Y)

    # Join the gates of both rows on one VBN bar between them
    bar = (ROW1_Y + TAIL_FINGER + 0.18, ROW2_Y - 0.18)
    middle = sum(bar) / 2
    canvas.box(GATPOLY, min(fingers), bar[0], max(fingers) + TAIL_LENGTH, bar[1])
    for x in fingers:
        canvas.contact(x + TAIL_LENGTH / 2, middle)
    canvas.box(METAL1, 0.2, middle - 0.13, max(fingers) + TAIL_LENGTH / 2 + 0.13, middle + 0.13)
    canvas.box(METAL1, 0.2, middle - 0.3, 0.8, middle + 0.3)
    canvas.via1(0.5, middle)
    pin = canvas.box(METAL2, 0.0, middle - 0.5, 1.0, middle + 0.5)
    pins["VBN"] = [(METAL2, pin)]

    # Run the sources into the substrate ties below and above
    # The reference source drops into the same bus as the tail sources beside it.
    sources = [x for index, x in enumerate(half_strips) if index % (HALF_FINGERS + 1) % 2 == 0]
    drains = [x for index, x in enumerate(half_strips) if index % (HALF_FINGERS + 1) % 2 == 1]
    for x in sources + [centre_strips[0]]:
        canvas.box(METAL1, x - 0.08, 0.5, x + 0.08, ROW1_Y)
    for x in sources + list(centre_strips):
        canvas.box(METAL1, x - 0.08, ROW2_Y + TAIL_FINGER, x + 0.08, TIE_Y[0] + 0.5)

    # Strap the drains of each row to TAIL
    for strap in ((ROW1_Y + 9.8, ROW1_Y + 11.6), (ROW2_Y + 0.4, ROW2_Y + 2.2)):
        for x in drains:
            canvas.box(METAL1, x - 0.105, strap[0] + 0.255, x + 0.105, strap[1] - 0.255)
            for y in (strap[0] + 0.4, sum(strap) / 2, strap[1] - 0.4):
                canvas.via1(x, y)
        canvas.box(METAL2, x0, strap[0], TAIL_RISER[1], strap[1])

    # Take the reference drain to Metal4 below the strap and run it out at DREF's height
    x = centre_strips[1]
    via_array(canvas, x, DREF_VIA_Y, 1, 4, columns=1, rows=2)
    canvas.box(METAL4, x - DREF_WIDTH / 2, DREF_VIA_Y, x + DREF_WIDTH / 2, DREF_Y + DREF_WIDTH / 2)
    canvas.box(METAL4, 0.0, DREF_Y - DREF_WIDTH / 2, x + DREF_WIDTH / 2, DREF_Y + DREF_WIDTH / 2)
    pins["DREF"] = [(METAL4, db.Box(0, canvas.dbu(DREF_Y - DREF_WIDTH / 2), canvas.dbu(1.0), canvas.dbu(DREF_Y + DREF_WIDTH / 2)))]
    return row_width


def draw_ties(canvas, pins, row_width):
    # Tie the bottom rail
    canvas.tie(TAIL_X - 0.3, 0.15, TAIL_X + row_width + 0.3, 1.05)
    rail = canvas.box(METAL2, 0.0, 0.0, WIDTH, 1.0)
    x = TAIL_X + 0.6
    while x < TAIL_X + row_width - 0.5:
        canvas.via1(x, 0.6)
        x += 0.8

    # Ring the pair with ties, the tie between the tail and the pair its bottom
    left = (PAIR_X - 1.6, PAIR_X - 0.6)
    right_start = PAIR_X + 2 * PAIR_PITCH * (UNITS + 1) + 0.3 + 0.6 + SHIFT
    right = (right_start, right_start + 1.0)
    column_top = TOP_TIE[1]
    canvas.tie(left[0], TIE_Y[0], left[1], column_top)
    canvas.tie(right[0], TIE_Y[0], right[1], column_top)
    for low, high in (TIE_Y, TOP_TIE):
        canvas.tie(left[1] + 0.5, low, right[0] - 0.5, high)
        canvas.box(METAL1, left[0] + 0.1, low + 0.2, right[1] - 0.1, high - 0.2)

    # Return the upper tail row on a strap of its own, 1.2 um wide, over the tie
    # It jumps the TAIL riser on Metal3 into the VSS riser, at 0.42 mA/um for its 0.5 mA.
    strap = (TIE_Y[0] + 0.1, TIE_Y[1] - 0.1)
    canvas.box(METAL2, left[0] + 0.1, strap[0], TAIL_RISER[0] - 0.3, strap[1])
    x = left[0] + 0.5
    while x < TAIL_RISER[0] - 0.6:
        for y in (strap[0] + 0.3, strap[1] - 0.3):
            canvas.via1(x, y)
        x += 0.6
    jump = (TAIL_RISER[0] - 1.6, VSS_RISER[1])
    canvas.box(METAL3, jump[0], strap[0], jump[1], strap[1])
    for x in (jump[0] + 0.3, jump[0] + 0.75, VSS_RISER[0] + 0.35, VSS_RISER[1] - 0.35):
        for y in (strap[0] + 0.3, strap[1] - 0.3):
            canvas.square(VIA2, x, y, VIA)

    # Join the ties to the VSS riser on the right
    for y in (TIE_Y, (PAIR_Y + PAIR_FINGER - 1.0, PAIR_Y + PAIR_FINGER - 0.3), TOP_TIE):
        canvas.box(METAL1, right[0] + 0.1, y[0] + 0.1, VSS_RISER[1] - 0.1, y[1] - 0.1)
        for x in (VSS_RISER[0] + 0.4, VSS_RISER[1] - 0.4):
            canvas.via1(x, sum(y) / 2)
    riser = canvas.box(METAL2, VSS_RISER[0], 0.0, VSS_RISER[1], TOP)
    top = db.Box(riser.left, canvas.dbu(TOP - 1.0), riser.right, riser.top)
    pins["VSS"] = [(METAL2, rail), (METAL2, top)]

    # Riser for TAIL to the top edge
    riser = canvas.box(METAL2, TAIL_RISER[0], ROW1_Y + 9.8, TAIL_RISER[1], TOP)
    pins["TAIL"] = [(METAL2, db.Box(riser.left, canvas.dbu(TOP - 1.0), riser.right, riser.top))]


def draw(layout):
    cell = layout.create_cell(CELL_NAME)
    canvas = Canvas(layout, cell)
    pins = {}
    draw_pair(canvas, pins)
    row_width = draw_tail(canvas, pins)
    draw_ties(canvas, pins, row_width)
    return cell, pins


if __name__ == "__main__":
    write_wrapper(draw, WRAPPER_NAME, pin_shapes=True)
