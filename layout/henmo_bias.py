# HENMO bias block

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import bias_lo  # noqa: E402
import bias_reference  # noqa: E402
import bias_rf  # noqa: E402
from kit import METAL3, METAL4, METAL5, TOPMETAL1, Group, new_layout, write_top  # noqa: E402
from wiring import RISER, Drawing  # noqa: E402

TOP = "henmo_bias"
OUTPUT = ROOT / "build" / "gds" / "henmo_bias.gds"

# Channel over the RF row, Metal4 tracks from the bottom up
# VBN takes the lowest track, because it is the lowest pin on the core's side.
TRACKS = {"VBN": 0.8, "VSS": 1.8, "RFPG": 2.8, "RFNG": 3.8, "VRF": 4.8, "EN": 5.8}
CHANNEL = 6.6
LINE = 0.6
CHANNEL_LEFT = 28.0
LO_GAP = 3.0
SHIELD = 1.0
GROUP_GAP = 1.0
PIN = 0.8
RAIL = 1.0


def floor_plan(rf, lo, reference):
    # RF row at the bottom, the LO network on the left, the reference on the right, tops aligned
    # The LO capacitors sit beside the channel, which starts at the right of them, so the LO group reaches down to the RF row.
    lo.y = rf.height + LO_GAP
    reference.x = lo.right + GROUP_GAP
    reference.y = lo.top - reference.height
    assert reference.y > rf.height + CHANNEL
    return max(rf.right, reference.right), lo.top


def centre(box):
    return (box.left + box.right) / 2


def route_channel(bias, rf, lo, reference, right):
    base = rf.height
    track = {net: base + offset for net, offset in TRACKS.items()}

    # Collect each net's drops into the channel, the RF row's from its top edge and the others' from their bottom edge
    drops = {net: [] for net in TRACKS}
    for net in ("RFPG", "RFNG", "VSS"):
        for box in rf.boxes(net):
            if box.top > rf.height - 1e-6:
                drops[net].append((centre(box), box.top))
    for group, nets in ((lo, ("VBN", "EN", "VSS")), (reference, ("VBN", "EN", "VSS", "VRF"))):
        for net in nets:
            box = min(group.boxes(net), key=lambda item: item.bottom)
            drops[net].append((centre(box), box.bottom))

    # VRF rises from the RF axis straight into the LO network's pin
    axis = rf.pin("VRF")
    lo_vrf = lo.pin("VRF")
    bias.vline(METAL3, centre(axis), axis.top - RISER / 2, lo_vrf.bottom + RISER / 2, RISER)
    drops["VRF"].append((centre(axis), axis.top))

    # Run each drop to its track and lay the track over its drops
    # RFNG's track starts where RFPG's does, so that both gate lines carry the same Metal4.
    ends = {"VBN": right, "VSS": right, "RFPG": right, "RFNG": right}
    starts = {"RFNG": min(x for x, _ in drops["RFPG"])}
    for net, points in drops.items():
        y = track[net]
        for x, start in points:
            bias.vline(METAL3, x, start - (RISER / 2 if start > y else -RISER / 2), y, RISER)
            bias.via(3, x, y)
        xs = [x for x, _ in points] + [starts.get(net, points[0][0])]
        assert min(xs) > CHANNEL_LEFT - 1e-6
        bias.hline(METAL4, y, min(xs), max(xs + [ends.get(net, 0.0) - LINE / 2]), LINE)

    # Pins of the channel on the block's edges
    for net in ("VBN", "VSS", "RFPG", "RFNG"):
        y = track[net]
        bias.port(net, METAL4, right - PIN, y - LINE / 2, right, y + LINE / 2)


def shield_lo(bias, rf):
    # Ground a Metal5 strip between the RF coupling capacitor and the LO capacitor above it
    # Their bottom plates, RFPG and LOPG, face each other over 25.8 um, and 1.5 fF between them
    # put the LO on one pair gate, which the quad mixes down to 0.8 mV of IF offset.
    y = rf.height + LO_GAP / 2
    track = rf.height + TRACKS["VSS"]
    end = CHANNEL_LEFT + 0.3
    bias.box(METAL5, 0.0, y - SHIELD / 2, end, y + SHIELD / 2)
    bias.via(4, end - 0.3, track)
    bias.hline(METAL4, track, end - 0.6, min(x for x, _ in vss_drops(rf)) + 0.3, LINE)


def vss_drops(rf):
    return [(centre(box), box.top) for box in rf.boxes("VSS") if box.top > rf.height - 1e-6]


def route_lines(bias, lo, reference, right):
    # Continue the LO gate lines over the reference to the right edge
    for net in ("LOPG", "LONG"):
        box = lo.pin(net)
        bias.box(METAL4, box.left, box.bottom, right, box.top)
        bias.port(net, METAL4, right - PIN, box.bottom, right, box.top)

    # Lift VBP from the reference's edge to Metal4
    box = reference.pin("VBP")
    y = (box.bottom + box.top) / 2
    x = right - PIN / 2
    bias.stack(x, y, 2, 4)
    bias.port("VBP", METAL4, right - PIN, y - 0.3, right, y + 0.3)


def route_top(bias, lo, reference, right, top):
    # VDD rail along the top edge over both VDD leads, out to the right edge
    y = top - RAIL / 2
    leads = [lo.pin("VDD"), max(reference.boxes("VDD"), key=lambda item: item.top)]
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
    shield_lo(bias, rf)
    route_lines(bias, lo, reference, right)
    route_top(bias, lo, reference, right, top)
    route_inputs(bias, rf, lo)

    # Write the block
    write_top(layout, cell, OUTPUT)


if __name__ == "__main__":
    main()
