# RF input network layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kit import METAL1, METAL3, METAL4, VIA, write_wrapper  # noqa: E402
from wiring import METAL5, RISER, TOPMETAL1, VIA4, Drawing  # noqa: E402

CELL_NAME = "bias_rf"
WRAPPER_NAME = "bias_rf_check"

# Coupling capacitors and VRF's decoupling in one row, mirrored about the RF axis
CAP = 25.8
DECAP = 20.0
MARGIN = 0.6
PLATE = CAP + 2 * MARGIN
GAP = 1.0
DECAP_X = PLATE + GAP
RIGHT_X = DECAP_X + DECAP + 2 * MARGIN + GAP
WIDTH = RIGHT_X + PLATE
AXIS = WIDTH / 2
HEIGHT = PLATE

# Terminations lie across the axis above the decoupling capacitor
TERMINATION = {"w": "1u", "l": "9.5u"}
TERMINATION_Y = 22.6
INNER_END = 0.9
TOP_VIA_Y = 24.5

# VSS risers from the decoupling capacitor's upper margin, mirrored
VSS_OFFSET = 9.0
PIN = 0.8
PAD_WIDTH = 2.0


def mirror(x):
    return 2 * AXIS - x


def draw(layout):
    cell = layout.create_cell(CELL_NAME)
    canvas = Drawing(layout, cell)
    capacitor = {"w": f"{CAP:g}u", "l": f"{CAP:g}u"}

    # Place the coupling capacitors and the decoupling capacitor
    canvas.device("cmim", capacitor, MARGIN, MARGIN)
    canvas.device("cmim", {"w": f"{DECAP:g}u", "l": f"{DECAP:g}u"}, DECAP_X + MARGIN, MARGIN)
    canvas.device("cmim", capacitor, RIGHT_X + MARGIN, MARGIN)

    # Take the top plates to RFP and RFN on the bottom edge
    for net, centre in (("RFP", PLATE / 2), ("RFN", mirror(PLATE / 2))):
        canvas.pin(net, TOPMETAL1, centre - PAD_WIDTH / 2, 0.0, centre + PAD_WIDTH / 2, MARGIN + 1.0)

    # Place the terminations as mirror images, inner heads facing the axis
    body_bottom = TERMINATION_Y - 0.5
    left = canvas.device("rsil", TERMINATION, AXIS - INNER_END, body_bottom, rotation=1)
    canvas.device("rsil", TERMINATION, AXIS + INNER_END, body_bottom, mirror=True, rotation=1)

    # Join the inner heads at the axis and lift VRF to the decoupling capacitor's top plate
    inner = left.strips[-1]
    canvas.box(METAL1, inner.left, TERMINATION_Y - 0.3, mirror(inner.left), TERMINATION_Y + 0.3)
    canvas.stack(AXIS, TERMINATION_Y, 1, 5)
    canvas.vline(METAL5, AXIS, TERMINATION_Y, TOP_VIA_Y, 0.62)
    canvas.via(5, AXIS, TOP_VIA_Y)
    plate_top = MARGIN + DECAP - 0.3
    canvas.box(TOPMETAL1, AXIS - PAD_WIDTH / 2, plate_top - 1.0, AXIS + PAD_WIDTH / 2, TOP_VIA_Y + 0.82)
    canvas.vline(METAL3, AXIS, TERMINATION_Y, HEIGHT - RISER / 2, RISER)
    canvas.pin("VRF", METAL3, AXIS - PIN / 2, HEIGHT - PIN, AXIS + PIN / 2, HEIGHT)

    # Tie each outer head to its capacitor's bottom plate and raise the gate line to the top edge
    outer = left.strips[0].center().x
    for net, x, plate_edge in (("RFPG", outer, PLATE), ("RFNG", mirror(outer), RIGHT_X)):
        canvas.stack(x, TERMINATION_Y, 1, 5)
        canvas.hline(METAL5, TERMINATION_Y, plate_edge, x, 0.6)
        canvas.vline(METAL3, x, TERMINATION_Y, HEIGHT - RISER / 2, RISER)
        canvas.pin(net, METAL3, x - PIN / 2, HEIGHT - PIN, x + PIN / 2, HEIGHT)

    # Ground the decoupling capacitor's bottom plate from its margins, above and below
    margin_y = MARGIN + DECAP + MARGIN / 2
    for x in (AXIS - VSS_OFFSET, AXIS + VSS_OFFSET):
        canvas.stack(x, margin_y, 3, 5)
        canvas.vline(METAL3, x, margin_y, HEIGHT - RISER / 2, RISER)
        canvas.pin("VSS", METAL3, x - PIN / 2, HEIGHT - PIN, x + PIN / 2, HEIGHT)
    bar = (AXIS - 4.0, AXIS + 4.0)
    canvas.pin("VSS", METAL4, bar[0], 0.0, bar[1], MARGIN)
    x = bar[0] + 0.3
    while x < bar[1] - 0.2:
        canvas.square(VIA4, x, MARGIN / 2, VIA)
        x += 0.8
    return cell, canvas.pins


if __name__ == "__main__":
    write_wrapper(draw, WRAPPER_NAME, pin_shapes=True)
