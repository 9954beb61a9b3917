# HENMO bias block

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import bias_lo  # noqa: E402
import bias_reference  # noqa: E402
import bias_rf  # noqa: E402
from kit import METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, Group, new_layout, via_array, write_top  # noqa: E402
from edges import BIAS_CORE  # noqa: E402
from wiring import RISER, Drawing  # noqa: E402

TOP = "henmo_bias"
OUTPUT = ROOT / "build" / "gds" / "henmo_bias.gds"

# RF gate pair between its VSS guards at the core's edge heights, the shared nets above them
UPPER_TRACKS = {"VBN": 33.5, "VRF": 34.5, "EN": 35.5}
LINE = 0.6
CHANNEL_LEFT = 28.0
LO_GAP = 3.2
SHIELD = 1.0
SHIELD_VIA = 29.0
SHIELD_TAB = 0.6
TOP_SHIELD = 1.64
TOP_SHIELD_VIAS = (2.0, 9.0, 16.0, 23.0)
GROUP_GAP = 1.0
PIN = 0.8
RAIL = 1.0

# Metal3 columns at the right side that carry the low edge pins down
# The RF row is centred in the block, and VSS columns mirror them on the left, so both gate plates see
# the same metal at their outer sides.
VBN_COLUMN = 78.5
VBP_COLUMN = 78.5
DREF_COLUMN = 79.1
VRF_JOG = 33.4

# The LO gate lines step down to the edge heights past the LO group, LOPG first
LO_STEPS = {"LOPG": 47.0, "LONG": 48.2}
LO_GUARD_START = 49.5

# Source return of the VBN mirrors: a block under their tie, a Metal3 column down the channel's left side
# onto both RF guards, and a Metal5 strap under the reference to the link at the right edge. The column is
# flush with the RF row's VSS riser, so that the RFNG riser keeps its neighbour. The block stops short of the
# VBN lead, and the gate track over the tie bounds its top.
RETURN_WIDTH = 2.4
RETURN_DEPTH = 1.85
RETURN_CLEAR = 0.26
RETURN_TOP = 0.25

# Near the right edge a Metal3 link joins the two RF guards to the strap. It does not run along the guards,
# where it would face the RFNG capacitor's plate and not the RFPG one's.
LINK_LEFT = 75.2
LINK_RIGHT = 78.0
LINK_TOP = 37.8

# Metal5 strap from the mirror column to the link, in the free band under the reference
STRAP = (38.0, 47.5)

# The DAC bias diode's VDD strips reach the rail through a band over the reference and Metal3 between its leads
SUPPLY_BAND = 1.1
SUPPLY_CLEAR = 0.3

# The strip over LON's capacitor mirrors the one under LOP's about the LO axis, so that both gate plates
# face grounded metal at the same distance. Its ground comes down a Metal5 column onto the upper LO guard.
TOP_SHIELD_COLUMN = LO_GUARD_START + 1.0


def edge(net, index=0):
    rows = [(y, width) for name, y, width in BIAS_CORE if name == net]
    return rows[index]


def floor_plan(rf, lo, reference):
    # RF row at the bottom, the LO network on the left, the reference on the right, tops aligned
    # The LO capacitors sit beside the channel, which starts at the right of them, so the LO group reaches down to the RF row.
    lo.y = rf.height + LO_GAP
    reference.x = lo.right + GROUP_GAP
    reference.y = lo.top - reference.height
    assert reference.y > max(UPPER_TRACKS.values()) + LINE
    right = max(rf.right, reference.right)
    rf.x = (right - rf.width) / 2
    return right, lo.top + LO_GAP / 2 + TOP_SHIELD / 2


def centre(box):
    return (box.left + box.right) / 2


def edge_track(bias, net, index, x, right):
    # Metal4 track from x to the right edge at the agreed height, with its pin
    y, width = edge(net, index)
    bias.hline(METAL4, y, x, right - width / 2, width)
    bias.port(net, METAL4, right - PIN, y - width / 2, right, y + width / 2)
    return y


def route_gates(bias, rf, right):
    # Raise each RF gate line to its track, both tracks starting at the first riser
    start = min(centre(rf.pin(net)) for net in ("RFPG", "RFNG"))
    for net in ("RFPG", "RFNG"):
        box = rf.pin(net)
        y = edge_track(bias, net, 0, start, right)
        bias.vline(METAL3, centre(box), box.top - RISER / 2, y, RISER)
        bias.via(3, centre(box), y)

    # Guard the pair on both sides, over the whole run
    low = edge_track(bias, "VSS", 0, SHIELD_VIA, right)
    high = edge_track(bias, "VSS", 1, SHIELD_VIA, right)
    for box in rf.boxes("VSS"):
        if box.top > rf.height - 1e-6:
            bias.vline(METAL3, centre(box), box.top - RISER / 2, high, RISER)
            bias.via(3, centre(box), low)
            bias.via(3, centre(box), high)
    return high


def route_channel(bias, rf, lo, reference, right):
    guard = route_gates(bias, rf, right)

    # Collect the drops into the upper tracks from the LO group and the reference
    drops = {net: [] for net in UPPER_TRACKS}
    for group in (lo, reference):
        for net in UPPER_TRACKS:
            box = min(group.boxes(net), key=lambda item: item.bottom)
            drops[net].append((centre(box), box.bottom))

    # VRF rises from the RF axis straight into the LO network's lead
    axis = rf.pin("VRF")
    lo_vrf = lo.pin("VRF")
    bias.vline(METAL3, centre(axis), axis.top - RISER / 2, VRF_JOG, RISER)
    bias.hline(METAL3, VRF_JOG, centre(axis), centre(lo_vrf), RISER)

    # Run each drop to its track and lay the track over its drops
    ends = {"VBN": VBN_COLUMN}
    for net, points in drops.items():
        y = UPPER_TRACKS[net]
        for x, start in points:
            bias.vline(METAL3, x, start - (RISER / 2 if start > y else -RISER / 2), y, RISER)
            bias.via(3, x, y)
        xs = [x for x, _ in points] + [ends.get(net, points[0][0])]
        assert min(xs) > CHANNEL_LEFT - 1e-6
        bias.hline(METAL4, y, min(xs), max(xs), LINE)

    # Bring VBN down the right side to its edge pin
    y = edge_track(bias, "VBN", 0, VBN_COLUMN, right)
    bias.vline(METAL3, VBN_COLUMN, UPPER_TRACKS["VBN"], y, RISER)
    bias.via(3, VBN_COLUMN, UPPER_TRACKS["VBN"])
    bias.via(3, VBN_COLUMN, y)

    # Drop VSS from the LO group and the reference to the upper guard
    for group in (lo, reference):
        box = min(group.boxes("VSS"), key=lambda item: item.bottom)
        bias.vline(METAL3, centre(box), box.bottom + RISER / 2, guard, RISER)
        bias.via(3, centre(box), guard)


def mirror_columns(bias, rf, right):
    # Ground a copy of each right column's run beside the RF row on the left
    y = rf.height + LO_GAP / 2
    for column, net in ((VBN_COLUMN, "VBN"), (DREF_COLUMN, "DREF")):
        x = right - column
        bias.vline(METAL3, x, edge(net)[0], y, RISER)
        bias.stack(x, y, 3, 5)


def shield_strip(bias, y):
    # Metal5 and TopMetal1 strips along the capacitors at height y, joined by TopVia1
    right = SHIELD_VIA + SHIELD_TAB / 2
    bias.box(METAL5, 0.0, y - SHIELD / 2, right, y + SHIELD / 2)
    bias.box(TOPMETAL1, 0.0, y - TOP_SHIELD / 2, CHANNEL_LEFT - 0.4, y + TOP_SHIELD / 2)
    for x in TOP_SHIELD_VIAS:
        bias.via(5, x, y)
    return right


def shield_lo(bias, rf, lo):
    # Ground a Metal5 and a TopMetal1 strip between the RF coupling capacitors and the LO ones above
    # The bottom plates (RFPG, LOPG) face each other on Metal5 and the top plates (RFP, LOP) on TopMetal1,
    # so each layer needs its own strip to keep the LO off the pair gate.
    y = rf.height + LO_GAP / 2
    guard = edge("VSS", 0)[0]
    right = shield_strip(bias, y)

    # Tab the strip down beside the RF capacitor's corner onto the lower guard
    bias.box(METAL5, right - SHIELD_TAB, guard - SHIELD_TAB / 2, right, y)
    bias.via(4, SHIELD_VIA, guard)

    # Mirror the strip over the LON capacitor
    y = lo.top + LO_GAP / 2
    guard = edge("VSS", 3)[0]
    shield_strip(bias, y)

    # Run its ground over the top of the block and down the column onto the upper LO guard
    bias.hline(METAL5, y, SHIELD_VIA, TOP_SHIELD_COLUMN, SHIELD_TAB)
    bias.vline(METAL5, TOP_SHIELD_COLUMN, y, guard, SHIELD_TAB)
    bias.via(4, TOP_SHIELD_COLUMN, guard)


def mirror_return(bias, rf, reference):
    # Block under the mirror tie, Metal1 and Metal2 along the tie, Metal3 to Metal5 over the column
    tie = bias_reference.MIRROR_TIE
    tie_y = reference.y + (tie[1] + tie[3]) / 2
    riser = max((box for box in rf.boxes("VSS") if box.top > rf.height - 1e-6), key=centre)
    column_right = centre(riser) + RISER / 2
    column_left = column_right - RETURN_WIDTH
    top = tie_y + RETURN_TOP
    bottom = top - RETURN_DEPTH
    metal_right = reference.x + tie[2] - 0.2
    block_right = reference.pin("VBN").left - RETURN_CLEAR
    for layer in (METAL1, METAL2):
        bias.box(layer, column_left, bottom, metal_right, top)
    bias.box(METAL3, column_left, bottom, block_right, top)
    bias.box(METAL4, column_left, bottom, column_right, top)

    # Three rows of cuts at each level, the most that the plain cut space allows
    y = top - 0.6
    for level, right in ((1, metal_right), (2, block_right), (3, column_right), (4, column_right)):
        columns = int((right - column_left - 0.1 + 0.22) / 0.41)
        via_array(bias, (column_left + right) / 2, y, level, level + 1, columns, 3)

    # Metal3 column onto both RF guards
    # The cuts on the guards stop one space short of the riser's own.
    low, high = edge("VSS", 0), edge("VSS", 1)
    bias.box(METAL3, column_left, rf.height, column_right, bottom)
    x = centre(riser) - 0.42 - 2 * 0.41
    for y, width in (low, high):
        via_array(bias, x, y, 3, 4, 5, 2)

    # Metal5 from the block across to the link, well above the RF gate tracks
    bias.box(METAL5, column_left, STRAP[0], column_right, top)
    bias.box(METAL5, column_left, STRAP[0], LINK_RIGHT, STRAP[1])


def join_guards(bias, rf):
    # Join both RF guards near the edge on a Metal3 link that rises past the VBN track to the strap
    # The LO guards stay out of it, because a link below them alone would load LOPG and not LONG.
    low, high = edge("VSS", 0), edge("VSS", 1)
    bias.box(METAL3, LINK_LEFT, low[0] - low[1] / 2, LINK_RIGHT, LINK_TOP)
    x = (LINK_LEFT + LINK_RIGHT) / 2
    columns = int((LINK_RIGHT - LINK_LEFT - 0.1 + 0.22) / 0.41)
    for y, width in (low, high):
        via_array(bias, x, y, 3, 4, columns, 2)

    # Step up to the strap on a Metal4 pad between the VBN track and the VBP track's end
    y = LINK_TOP - 0.6
    bias.box(METAL4, LINK_LEFT, y - 0.6, LINK_RIGHT, LINK_TOP)
    bias.box(METAL5, LINK_LEFT, y - 0.6, LINK_RIGHT, STRAP[1])
    for level in (3, 4):
        via_array(bias, x, y, level, level + 1, columns, 3)

    # Ground a copy of the link's lower part beside the RFPG capacitor, as the link faces the RFNG one
    # It stops at the shield strip, clear of the LOPG capacitor above.
    axis = centre(rf.pin("VRF"))
    y = rf.height + LO_GAP / 2
    bias.box(METAL3, 2 * axis - LINK_RIGHT, low[0] - low[1] / 2, 2 * axis - LINK_LEFT, y + RISER / 2)
    bias.stack(2 * axis - x, y, 3, 5)


def supply_return(bias, reference, top):
    # Band over the DAC bias diode's VDD strips on Metal1 and Metal2
    # Metal1 overlaps the strips' ends, and Metal2 keeps the wide-line space to the VBD track.
    bottom = reference.top
    band_top = bottom + SUPPLY_BAND
    left = reference.x + bias_reference.DIODE_X
    right = reference.right - 0.3
    bias.box(METAL1, left, bottom - 0.1, right, band_top)
    bias.box(METAL2, left, bottom, right, band_top)
    band_y = (bottom + band_top) / 2
    columns = int((right - left - 0.1 + 0.22) / 0.41)
    via_array(bias, (left + right) / 2, band_y, 1, 2, columns, 2)

    # Metal3 from the band to the rail between the leads, with two rows of cuts at each end
    leads = sorted((max(reference.boxes(net), key=lambda item: item.top) for net in ("VDD", "VBD", "IREF", "EN")),
                   key=lambda item: item.left)
    edges = [left] + [value for box in leads for value in (box.left - SUPPLY_CLEAR, box.right + SUPPLY_CLEAR)]
    edges.append(right)
    for start, end in zip(edges[::2], edges[1::2]):
        columns = int((end - start - 0.1 + 0.22) / 0.41)
        if columns < 2:
            continue
        bias.box(METAL3, start, bottom, end, top - 0.05)
        via_array(bias, (start + end) / 2, band_y, 2, 3, columns, 2)
        via_array(bias, (start + end) / 2, top - RAIL / 2, 3, 4, columns, 2)


def route_lines(bias, lo, reference, right):
    # Step the LO gate lines down to the edge heights past the LO group
    for net in ("LOPG", "LONG"):
        box = lo.pin(net)
        step = LO_STEPS[net]
        start = (box.bottom + box.top) / 2
        y, width = edge(net)
        bias.box(METAL4, box.left, box.bottom, step + width / 2, box.top)
        bias.vline(METAL4, step, start, y, width)
        edge_track(bias, net, 0, step, right)

    # Guard them on both sides to the edge, grounded from the reference's VSS lead
    lead = min(reference.boxes("VSS"), key=lambda item: item.bottom)
    x = centre(lead)
    heights = [edge_track(bias, "VSS", index, LO_GUARD_START, right) for index in (2, 3)]
    bias.vline(METAL3, x, lead.bottom + RISER / 2, max(heights), RISER)
    for y in heights:
        bias.via(3, x, y)

    # Take DREF and VBP down the right side to their edge pins
    # DREF leaves the reference group on Metal4 and VBP on Metal2, so their first cuts differ.
    for net, column, level in (("DREF", DREF_COLUMN, 3), ("VBP", VBP_COLUMN, 2)):
        box = reference.pin(net)
        top = (box.bottom + box.top) / 2
        y = edge_track(bias, net, 0, column, right)
        bias.via(level, column, top)
        bias.vline(METAL3, column, top, y, RISER)
        bias.via(3, column, y)


def route_top(bias, lo, reference, right, top):
    # Extend the top leads of both groups to the block's top edge over the shield strip
    leads = [lo.pin("VDD")] + [max(reference.boxes(net), key=lambda item: item.top)
                               for net in ("VDD", "VBD", "IREF", "EN")]
    for box in leads:
        bias.box(METAL3, box.left, box.bottom, box.right, top)

    # VDD rail along the top edge over both VDD leads, out to the right edge
    y = top - RAIL / 2
    leads = leads[:2]
    for box in leads:
        bias.via(3, centre(box), y)
    left = min(centre(box) for box in leads) - PIN / 2
    bias.port("VDD", METAL4, left, top - RAIL, right, top)

    # Pins of the reference on the top edge
    for net in ("VBD", "IREF", "EN"):
        box = max(reference.boxes(net), key=lambda item: item.top)
        bias.port(net, METAL3, box.left, top - PIN, box.right, top)
    box = lo.pin("VDD")
    bias.port("VDD", METAL3, box.left, top - PIN, box.right, top)


def route_inputs(bias, rf, lo):
    # RF pins on the bottom edge, LO pins on the left edge, VSS under the decoupling capacitor
    for net in ("RFP", "RFN"):
        box = rf.pin(net)
        bias.port(net, TOPMETAL1, box.left, box.bottom, box.right, box.top)
    for net in ("LOP", "LON"):
        box = lo.pin(net)
        bias.port(net, TOPMETAL1, box.left, box.bottom, box.right, box.top)
    box = min(rf.boxes("VSS"), key=lambda item: item.bottom)
    bias.port("VSS", METAL4, box.left, box.bottom, box.right, box.top)


def main():
    layout = new_layout()

    # Draw the groups one after another
    groups = {}
    for name, module in (("rf", bias_rf), ("lo", bias_lo), ("reference", bias_reference)):
        print(f"drawing {name}", flush=True)
        groups[name] = Group(layout, module)
    rf, lo, reference = groups["rf"], groups["lo"], groups["reference"]
    right, top = floor_plan(rf, lo, reference)

    # Place them in the top cell
    cell = layout.create_cell(TOP)
    bias = Drawing(layout, cell)
    for name, group in groups.items():
        group.place(bias)
        print(f"placed {name} at ({group.x:.3f}, {group.y:.3f}), {group.width:.2f} x {group.height:.2f} um")

    # Route the channel, the gate lines and the edges
    route_channel(bias, rf, lo, reference, right)
    shield_lo(bias, rf, lo)
    mirror_columns(bias, rf, right)
    mirror_return(bias, rf, reference)
    join_guards(bias, rf)
    route_lines(bias, lo, reference, right)
    route_top(bias, lo, reference, right, top)
    supply_return(bias, reference, top)
    route_inputs(bias, rf, lo)

    # Write the block
    write_top(layout, cell, OUTPUT)


if __name__ == "__main__":
    main()
