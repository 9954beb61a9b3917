# Bleed source layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import quad  # noqa: E402
from ifside import SideCanvas  # noqa: E402
from kit import GATPOLY, METAL1, METAL2, NWELL, write_wrapper  # noqa: E402

CELL_NAME = "bleed"
WRAPPER_NAME = "bleed_check"

# Bleed rows: 19 live fingers and one dummy finger each, 1 um wide, 0.5 um long
BLEED_FINGERS = 20
BLEED_TRACKS = ((0.02, 0.22), (0.78, 0.98))
ROW_X = 2.99
ROW_BOTTOM = 1.08
ROW_TOP = 5.92
DUMMY_X = 1.6
TIE_Y = 3.0
PIN = 0.8
STRAP_RIGHT = 20.6

# The SN link stands the quad's riser span to the right of the SP link, so both risers drop straight in
SP_LINK = (1.8, 2.6)
RISER_SPAN = quad.WIDTH - (quad.SOURCE_RISER[0] + quad.SOURCE_RISER[1])
SN_LINK = (SP_LINK[0] + RISER_SPAN, SP_LINK[1] + RISER_SPAN)
VDD_PAD = (SN_LINK[1] + 0.4, SN_LINK[1] + 1.4)
WIDTH = VDD_PAD[1]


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
    canvas.box(METAL1, DUMMY_X + 0.07, tie_bottom, WIDTH, tie_top)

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



def draw(layout):
    cell = layout.create_cell(CELL_NAME)
    canvas = SideCanvas(layout, cell)
    tie_bottom = draw_bleed(canvas)

    # Open VDD at the right end of the well tie
    canvas.via_row(VDD_PAD[0], VDD_PAD[1], tie_bottom + 0.47)
    canvas.pin("VDD", VDD_PAD[0], tie_bottom + 0.03, VDD_PAD[1], tie_bottom + 0.91)
    return cell, canvas.pins


if __name__ == "__main__":
    write_wrapper(draw, WRAPPER_NAME)
