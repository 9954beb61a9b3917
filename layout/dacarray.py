# Trim DAC source array layout

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kit import GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, VIA, VIA2, VIA3, Canvas, write_wrapper  # noqa: E402

CELL_NAME = "dacarray"
WRAPPER_NAME = "dacarray_check"

# Live units, top row first: a bit number, R for the mid-scale source, D for a dummy
# Bit 0 sits in the centre and every other group is point-symmetric about it, except the odd
# mid-scale unit right of the centre, whose mirror place holds the D. Bit 5 and the mid-scale
# source take alternate places, and bits 1 to 4 are spread so that each group's mean square
# distance from the centre stays near the array's, which cancels a bowl-shaped gradient too.
MAP = """
4 R 5 R 5 3 5 R 3 2 5 4 4 R 5 R 5 R 5
R 5 R 5 4 5 R 5 R 4 R 5 R 5 1 4 4 3 R
5 2 4 3 5 R 5 R D 0 R R 5 R 5 3 4 2 5
R 3 4 4 1 5 R 5 R 4 R 5 R 5 4 5 R 5 R
5 R 5 R 5 R 4 4 5 2 3 R 5 3 5 R 5 R 4
"""

# Drain nets in track and bus order, left to right on the bottom edge
NETS = ["CSR", "CS5", "CS4", "CS3", "CS2", "CS1", "CS0"]
GROUP_NETS = {"R": "CSR", **{str(bit): f"CS{bit}" for bit in range(6)}}
GROUP_SIZES = {"R": 31, **{str(bit): 2 ** bit for bit in range(6)}}

# Unit PCell, one 8 um finger at L 2 um: source strip on the left, drain strip on the right
UNIT = {"w": "8u", "l": "2u", "ng": "1"}
ACTIVE_WIDTH = 2.68
ACTIVE_HEIGHT = 8.0
GATE = (0.34, 2.34)
SOURCE = (0.07, 0.23)
DRAIN = (2.45, 2.61)
DRAIN_X = sum(DRAIN) / 2

# Unit pitch; the row gap holds either a well tie or the gate pads of the two rows beside it
# The tie gap keeps the tie's nBuLay 0.5 um from the P+ diffusion (NBL.f), and the pad gap is made
# equal to it so that the rows keep one pitch and the map stays point-symmetric.
PITCH_X = 3.0
ROW_GAP = 2.6
PITCH_Y = ACTIVE_HEIGHT + ROW_GAP
TIE_GAP = 0.8
TIE_HEIGHT = 1.0

# Gate pad under or over each unit: poly tab, contact row and Metal1 pad
TAB = 0.62
PAD_OFFSET = 0.45
PAD = (0.62, 2.06)
CONTACTS = (0.84, 1.34, 1.84)
GATE_VIAS = (0.94, 1.74)

# Drain tracks on Metal3 over a row, and the pads of the via stack on a 0.16 um strip
# The tracks and buses are narrow and spaced wide, on Metal3 and Metal4, because the bit sources
# hang on the IF nodes behind their switches and every femtofarad here loads the IF.
TRACK_START = 0.6
TRACK_PITCH = 1.1
TRACK = 0.3
LANDING = (0.32, 0.29)
STACK_PAD = 0.4

# Floor plan across, in um: VDD and VBD columns, the array, the drain buses and VDD again
VDD_LEFT = (0.0, 1.2)
VBD_COLUMN = (1.6, 2.2)
ARRAY_X = 3.2
BUS = 0.3
BUS_PITCH = 1.2
BUS_GAP = 1.0
COLUMN = 1.2

# Floor plan up, in um
ROW_Y = 1.0
WELL_MARGIN = 0.6
PIN = 0.8
VIA_PITCH = 1.0


def parse_map(text=MAP):
    rows = [line.split() for line in text.strip().splitlines()]
    if len({len(row) for row in rows}) != 1:
        raise ValueError("unit map rows differ in length")
    return list(reversed(rows))


def live_places(grid):
    # Centre each place on the array centre, in um
    count_y, count_x = len(grid), len(grid[0])
    places = {}
    for row in range(count_y):
        for column in range(count_x):
            x = (column - (count_x - 1) / 2) * PITCH_X
            y = (row - (count_y - 1) / 2) * PITCH_Y
            places.setdefault(grid[row][column], []).append(((x, y), (row, column)))
    return places


def check_map(grid):
    places = live_places(grid)
    for group, size in GROUP_SIZES.items():
        found = len(places.get(group, []))
        if found != size:
            raise ValueError(f"group {group}: {found} units in the map, {size} wanted")
    extra = set(places) - set(GROUP_SIZES) - {"D"}
    if extra:
        raise ValueError(f"unknown groups in the map: {sorted(extra)}")
    return places


def centroids(grid):
    # Centroid error of each group and its mean square distance over the array's
    places = check_map(grid)
    everything = [xy for group in places.values() for xy, _ in group]
    mean_square = sum(x * x + y * y for x, y in everything) / len(everything)
    report = {}
    for group in sorted(GROUP_SIZES, key=lambda name: (name == "R", name)):
        points = [xy for xy, _ in places[group]]
        x = sum(point[0] for point in points) / len(points)
        y = sum(point[1] for point in points) / len(points)
        spread = sum(px * px + py * py for px, py in points) / len(points) / mean_square
        report[group] = (x, y, spread)
    return report


def unit_names(grid):
    # Number each group's units outward from the centre, so unit 0 is the nearest
    names = {}
    for group, points in live_places(grid).items():
        if group == "D":
            continue
        ordered = sorted(points, key=lambda item: (math.hypot(*item[0]), -item[1][0], item[1][1]))
        prefix = "XMR" if group == "R" else f"XB{group}"
        for index, (_, place) in enumerate(ordered):
            names[place] = f"{prefix}_{index}"
    return names


class ArrayCanvas(Canvas):
    def __init__(self, layout, cell):
        super().__init__(layout, cell)
        self.pins = {}

    def via2(self, x, y):
        self.square(VIA2, x, y, VIA)

    def via3(self, x, y):
        self.square(VIA3, x, y, VIA)

    def landing(self, x, y):
        # Widen the strip for the Via1 enclosure and stack up to Metal3
        self.box(METAL1, x - LANDING[0] / 2, y - LANDING[1] / 2, x + LANDING[0] / 2, y + LANDING[1] / 2)
        self.via1(x, y)
        self.square(METAL2, x, y, STACK_PAD)
        self.via2(x, y)

    def pin(self, net, layer, x1, y1, x2, y2):
        box = self.box(layer, x1, y1, x2, y2)
        self.pins.setdefault(net, []).append((layer, box))


class Floor:
    def __init__(self, grid):
        self.live_rows = len(grid)
        self.live_columns = len(grid[0])
        self.rows = self.live_rows + 2
        self.columns = self.live_columns + 2
        self.array_right = ARRAY_X + (self.columns - 1) * PITCH_X + ACTIVE_WIDTH
        self.bus_x = [self.array_right + BUS_GAP + BUS / 2 + BUS_PITCH * index for index in range(len(NETS))]
        self.vdd_right = (self.bus_x[-1] + BUS / 2 + BUS_GAP, self.bus_x[-1] + BUS / 2 + BUS_GAP + COLUMN)
        self.width = self.vdd_right[1]
        self.height = self.tie_y(self.rows - 1) + TIE_HEIGHT + WELL_MARGIN

    def x(self, column):
        return ARRAY_X + column * PITCH_X

    def y(self, row):
        return ROW_Y + row * PITCH_Y

    def gates_up(self, row):
        # Even rows share a tie with the row above, odd rows share their gate pads with it
        return row % 2 == 1

    def tie_y(self, row):
        # Bottom of the tie above an even row
        return self.y(row) + ACTIVE_HEIGHT + TIE_GAP

    def tie_rows(self):
        return [row for row in range(self.rows) if row % 2 == 0]

    def pad_y(self, row):
        if self.gates_up(row):
            return self.y(row) + ACTIVE_HEIGHT + PAD_OFFSET
        return self.y(row) - PAD_OFFSET

    def track_y(self, net):
        return TRACK_START + TRACK_PITCH * NETS.index(net)


def slot_groups(grid):
    # Surround the live map with the dummy ring
    width = len(grid[0]) + 2
    rows = [["D"] * width]
    rows += [["D"] + row + ["D"] for row in grid]
    rows.append(["D"] * width)
    return rows


def draw_units(canvas, floor, slots):
    for row, groups in enumerate(slots):
        for column, group in enumerate(groups):
            x0, y0 = floor.x(column), floor.y(row)
            canvas.place("pmos", UNIT, x0, y0)
            dummy = group == "D"

            # Tab the gate out to its pad, away from the tie
            pad_y = floor.pad_y(row)
            if floor.gates_up(row):
                canvas.box(GATPOLY, x0 + GATE[0], y0 + ACTIVE_HEIGHT, x0 + GATE[1], y0 + ACTIVE_HEIGHT + TAB)
            else:
                canvas.box(GATPOLY, x0 + GATE[0], y0 - TAB, x0 + GATE[1], y0)
            for offset in CONTACTS:
                canvas.contact(x0 + offset, pad_y)
            right = DRAIN[1] if dummy else PAD[1]
            canvas.box(METAL1, x0 + PAD[0], pad_y - 0.15, x0 + right, pad_y + 0.15)

            # Run the source, and a dummy's drain, to the tie
            tie = floor.tie_y(row if row % 2 == 0 else row - 1) + TIE_HEIGHT / 2
            edge = y0 + ACTIVE_HEIGHT if row % 2 == 0 else y0
            strips = [SOURCE, DRAIN] if dummy else [SOURCE]
            for left, right in strips:
                canvas.box(METAL1, x0 + left, edge, x0 + right, tie)

            # Tie a dummy's gate pad to its drain
            if dummy:
                edge = y0 + ACTIVE_HEIGHT if floor.gates_up(row) else y0
                canvas.box(METAL1, x0 + DRAIN[0], edge, x0 + DRAIN[1], pad_y)
                continue

            # Lift a live gate pad to the VBD bar and its drain to its track
            for offset in GATE_VIAS:
                canvas.via1(x0 + offset, pad_y)
            canvas.landing(x0 + DRAIN_X, y0 + floor.track_y(GROUP_NETS[group]))


def draw_ties(canvas, floor):
    left, right = ARRAY_X, floor.array_right
    for row in floor.tie_rows():
        y0 = floor.tie_y(row)
        y1 = y0 + TIE_HEIGHT
        canvas.place("ntap1", {"w": f"{right - left:.2f}u", "l": f"{TIE_HEIGHT:g}u"}, left, y0)

        # Double the tie's Metal1 with a Metal2 bar out to both VDD columns
        canvas.box(METAL2, VDD_LEFT[0], y0 + 0.05, floor.vdd_right[1], y1 - 0.05)
        count = int((right - left - 1.0) / VIA_PITCH) + 1
        for index in range(count):
            canvas.via1(left + 0.5 + index * VIA_PITCH, (y0 + y1) / 2)
        for column in (VDD_LEFT, floor.vdd_right):
            for offset in (0.35, 0.85):
                canvas.via2(column[0] + offset, (y0 + y1) / 2)

    # Cover the array and the ties with one n-well
    canvas.box(NWELL, left - WELL_MARGIN, ROW_Y - TIE_GAP, right + WELL_MARGIN, floor.height)


def draw_gate_bars(canvas, floor):
    # One VBD bar on Metal2 over the pads of each odd row and the row above it
    rows = [row for row in range(1, floor.rows - 1) if floor.gates_up(row)]
    bars = []
    for row in rows:
        y0 = floor.y(row) + ACTIVE_HEIGHT + 0.25
        y1 = floor.y(row + 1) - 0.25
        canvas.box(METAL2, VBD_COLUMN[0], y0, floor.array_right, y1)
        for y in (y0 + 0.5, y1 - 0.5):
            canvas.via2(sum(VBD_COLUMN) / 2, y)
        bars.append(y0)

    # Run the VBD column from the lowest bar to its pin on the top edge
    canvas.box(METAL3, VBD_COLUMN[0], min(bars), VBD_COLUMN[1], floor.height)
    canvas.pin("VBD", METAL3, VBD_COLUMN[0], floor.height - PIN, VBD_COLUMN[1], floor.height)


def draw_drains(canvas, floor, slots):
    # Collect each row's drains by net
    reach = {}
    for row, groups in enumerate(slots):
        spans = {}
        for column, group in enumerate(groups):
            if group == "D":
                continue
            net = GROUP_NETS[group]
            x = floor.x(column) + DRAIN_X
            spans[net] = min(spans.get(net, x), x)

        # Run each net's track from its first drain to its bus
        for net, start in spans.items():
            y = floor.y(row) + floor.track_y(net)
            bus = floor.bus_x[NETS.index(net)]
            canvas.box(METAL3, start - STACK_PAD / 2, y - TRACK / 2, bus + BUS / 2, y + TRACK / 2)
            canvas.via3(bus, y)
            reach[net] = max(reach.get(net, y), y)

    # Drop every bus to its pin on the bottom edge
    for net, x in zip(NETS, floor.bus_x):
        if net not in reach:
            continue
        canvas.box(METAL4, x - BUS / 2, 0.0, x + BUS / 2, reach[net] + TRACK / 2)
        canvas.pin(net, METAL4, x - BUS / 2, 0.0, x + BUS / 2, PIN)


def draw_columns(canvas, floor):
    # VDD enters on the left and right edges
    for left, right in (VDD_LEFT, floor.vdd_right):
        canvas.pin("VDD", METAL3, left, 0.0, right, floor.height)


def draw(layout, text=MAP, name=CELL_NAME, check=True):
    grid = parse_map(text)
    if check:
        check_map(grid)
    slots = slot_groups(grid)
    floor = Floor(grid)

    cell = layout.create_cell(name)
    canvas = ArrayCanvas(layout, cell)
    draw_units(canvas, floor, slots)
    draw_ties(canvas, floor)
    draw_gate_bars(canvas, floor)
    draw_drains(canvas, floor, slots)
    draw_columns(canvas, floor)
    return cell, canvas.pins


def print_map():
    grid = parse_map()
    first = {name.split("_")[0]: place for place, name in unit_names(grid).items() if name.endswith("_0")}
    print("unit map, top row first, dummy ring not shown:")
    for row in reversed(range(len(grid))):
        print("  " + " ".join(f"{grid[row][column]:>2}" for column in range(len(grid[row]))))
    print("group  units  centroid error x, y (um)  mean square distance / array's  unit 0 at row, column")
    print("  (rows counted from the bottom and columns from the left, from 0)")
    for group, (x, y, spread) in centroids(grid).items():
        name = "XMR" if group == "R" else f"XB{group}"
        row, column = first[name]
        print(f"  {name[1:]:4} {GROUP_SIZES[group]:5}  {x:+9.3f} {y:+9.3f}  {spread:20.3f}  {row:18d}, {column}")


if __name__ == "__main__":
    print_map()
    write_wrapper(draw, WRAPPER_NAME)
