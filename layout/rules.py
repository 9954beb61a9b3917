#!/usr/bin/env python3
"""Latch-up and wide-metal space checks."""

import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_GDS = ROOT / "build" / "gds" / "henmo_core.gds"
DEFAULT_TOP = "henmo_core"

# GDS layer and datatype of each drawing layer
ACTIV = (1, 0)
NWELL = (31, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_LIMIT = 20.0
LU_B_RESOLUTION = 0.01
CIRCLE_POINTS = 256


class WideRule(NamedTuple):
    name: str
    layer: str
    width: float
    run: float
    space: float
    exclude: tuple | None = None


WIDE_RULES = [
    WideRule("M1.e", "Metal1", 0.30, 1.0, 0.22),
    WideRule("M1.f", "Metal1", 10.0, 10.0, 0.60),
]
for number in range(2, 6):
    WIDE_RULES += [
        WideRule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        WideRule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60),
    ]
# The inductor area is taken out of the wide TopMetal2, as in the kit's own deck.
WIDE_RULES.append(WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, IND))

# Search this multiple of the required space for the least one
WINDOW = 2.0


class RulesError(Exception):
    pass


class Latchup(NamedTuple):
    distance: float | None
    limit: float
    areas: int
    ties: int
    location: tuple | None

    @property
    def passed(self):
        return self.distance is not None and self.distance <= self.limit + 1e-9


class WideSpace(NamedTuple):
    rule: WideRule
    wide: bool
    space: float | None
    location: tuple | None

    @property
    def passed(self):
        return self.space is None or self.space >= self.rule.space - 1e-9

    @property
    def ratio(self):
        return None if self.space is None else self.space / self.rule.space


def load(path, top=DEFAULT_TOP):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: file not found")

    # Read the whole file, any format that KLayout knows
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: cannot read layout ({str(error).strip()})") from error

    # Find the top cell and refuse an empty one
    cell = layout.cell(top)
    if cell is None:
        tops = ", ".join(sorted(other.name for other in layout.top_cells())) or "none"
        raise RulesError(f"{path}: no cell named {top} (top cells: {tops})")
    if cell.bbox().empty():
        raise RulesError(f"{path}: cell {top} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def to_dbu(layout, value):
    return int(round(value / layout.dbu))


def centre(layout, box):
    point = box.center()
    return (point.x * layout.dbu, point.y * layout.dbu)


def circle(radius):
    return db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)


def substrate(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)

    # Derive the substrate area as the kit does
    chip = db.Region(cell.bbox())
    digisub = region(layout, cell, DIGISUB)
    digisub_edge = digisub - digisub.sized(-max(1, to_dbu(layout, 0.001)))
    pwell = chip - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL) - digisub_edge

    # Split the active area into N+ and substrate ties
    nplus = (activ - (psd + region(layout, cell, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    return nplus, ties


def uncovered(nplus, ties, distance):
    if distance <= 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(circle(distance))


def convex(ties):
    # Grow convex pieces, because a tie ring with its hole grows ten times slower
    pieces = db.Region(ties.decompose_convex())
    pieces.merged_semantics = False
    return pieces


def latchup(layout, cell, limit=LU_B_LIMIT):
    nplus, ties = substrate(layout, cell)
    areas = nplus.count()
    count = ties.count()
    if areas == 0 or count == 0:
        return Latchup(None, limit, areas, count, None)

    # Bound the search by the extent of both, widened for the polygon circle
    ties = convex(ties)
    extent = nplus.bbox() + ties.bbox()
    diagonal = math.hypot(extent.width(), extent.height())
    step = max(1, to_dbu(layout, LU_B_RESOLUTION))
    low = 0
    high = int(math.ceil(diagonal / math.cos(math.pi / CIRCLE_POINTS))) + step
    if not uncovered(nplus, ties, high).is_empty():
        raise RulesError(f"LU.b: N+ area left beyond {high * layout.dbu:.2f} um of every tie")

    # Bisect on the tie sizing, keeping the upper bound so the figure is never optimistic
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    farthest = next(uncovered(nplus, ties, low).each())
    location = centre(layout, farthest.bbox())
    return Latchup(high * layout.dbu, limit, areas, count, location)


def wide_space(layout, cell, rule):
    metal = region(layout, cell, METALS[rule.layer])
    base = metal - region(layout, cell, rule.exclude) if rule.exclude else metal

    # Open by half the width, so exactly the width is not wide
    half = to_dbu(layout, rule.width) // 2
    wide = base.sized(-half).sized(half)
    if wide.is_empty():
        return WideSpace(rule, False, None, None)

    # Measure from every edge facing a wide part over a run above the limit
    # Shielding is off because the kit's shielded check hides two wide lines from each other.
    window = to_dbu(layout, rule.space * WINDOW)
    run = to_dbu(layout, rule.run) + 1
    pairs = metal.separation_check(wide, window, False, db.Metrics.Euclidian, None, run, None, False)
    if pairs.is_empty():
        return WideSpace(rule, True, None, None)
    nearest = min(pairs.each(), key=lambda pair: pair.distance())
    return WideSpace(rule, True, nearest.distance() * layout.dbu, centre(layout, nearest.bbox()))


def wide_spaces(layout, cell, rules=WIDE_RULES):
    return [wide_space(layout, cell, rule) for rule in rules]


def worst(results):
    # Rank by space over requirement, so rules of different scale compare
    measured = [result for result in results if result.space is not None]
    if not measured:
        return None
    return min(measured, key=lambda result: result.ratio)


def where(location):
    return f"near x = {location[0]:.3f}, y = {location[1]:.3f}"


def plural(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def report_latchup(result, pmos_only=False):
    if pmos_only:
        # A cell of PMOS in one well has nothing for LU.b, and an N+ area there is a drawing error
        if result.areas:
            print(f"LU.b: FAIL, {plural(result.areas, 'N+ area')} outside NWell in a cell given as PMOS only")
            return "fail"
        print("LU.b: no N+ Activ outside NWell, as given for this PMOS-only cell")
        print("lu_b_max_um = none (PMOS only, nothing to measure)")
        return "pass"
    if result.areas == 0:
        print("LU.b: no N+ Activ outside NWell, nothing to measure")
        print("lu_b_max_um = none (the cell has NMOS, so an N+ area is required)")
        return "error"
    print(f"LU.b: {plural(result.areas, 'N+ area')} outside NWell, "
          f"{plural(result.ties, 'substrate tie')}")
    if result.ties == 0:
        print("lu_b_max_um = none (no substrate tie, pSD Activ outside NWell, in the layout)")
        print("LU.b: FAIL, every N+ area is beyond reach of a tie")
        return "fail"
    verdict = "pass" if result.passed else "FAIL"
    print(f"lu_b_max_um = {result.distance:.2f} (limit {result.limit:.2f}, "
          f"farthest point {where(result.location)}) {verdict}")
    return "pass" if result.passed else "fail"


def report_wide(results):
    for result in results:
        rule = result.rule
        label = f"{rule.name:7} {rule.layer:10}"
        condition = f"a line wider than {rule.width:.2f} um over a run above {rule.run:.1f} um"
        if not result.wide:
            print(f"{label} no line wider than {rule.width:.2f} um")
        elif result.space is None:
            print(f"{label} no neighbour within {rule.space * WINDOW:.3f} um of {condition}, "
                  f"needs {rule.space:.3f}: pass")
        else:
            verdict = "pass" if result.passed else "FAIL"
            print(f"{label} least space {result.space:.3f} um beside {condition}, "
                  f"needs {rule.space:.3f}, {where(result.location)}: {verdict}")

    # Summarize over every layer
    least = worst(results)
    if least is None:
        if any(result.wide for result in results):
            print("wide_space_min_um = none (no wide line has a neighbour within its window)")
        else:
            print("wide_space_min_um = none (no wide line on any layer)")
    else:
        print(f"wide_space_min_um = {least.space:.3f} "
              f"({least.rule.layer}, {least.rule.name}, needs {least.rule.space:.3f})")
    return "pass" if all(result.passed for result in results) else "fail"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal space rules.")
    parser.add_argument("gds", nargs="?", default=str(DEFAULT_GDS), help="layout file")
    parser.add_argument("--top", default=DEFAULT_TOP, help="top cell")
    parser.add_argument("--pmos-only", action="store_true",
                        help="the cell holds no N+ area outside NWell, which LU.b then requires")
    arguments = parser.parse_args(argv)

    # Load and flatten
    print(f"reading {arguments.gds}, top cell {arguments.top}", flush=True)
    try:
        layout, cell = load(arguments.gds, arguments.top)
    except RulesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    box = cell.dbbox()
    print(f"extent {box.width():.3f} x {box.height():.3f} um, grid {layout.dbu * 1000:g} nm", flush=True)

    # Measure LU.b
    print(f"LU.b: searching the tie distance to {LU_B_RESOLUTION} um", flush=True)
    try:
        latchup_status = report_latchup(latchup(layout, cell), arguments.pmos_only)
    except RulesError as error:
        print(f"error: {error}", file=sys.stderr)
        latchup_status = "error"

    # Measure the space beside wide lines
    print("wide-line space: checking Metal1 to Metal5 and TopMetal2", flush=True)
    wide_status = report_wide(wide_spaces(layout, cell))

    # Give the verdict
    statuses = {"LU.b": latchup_status, "wide-line space": wide_status}
    broken = [name for name, status in statuses.items() if status != "pass"]
    if not broken:
        print("layout rules: PASS")
        return 0
    print(f"layout rules: FAIL ({', '.join(broken)})")
    return 2 if "error" in statuses.values() else 1


if __name__ == "__main__":
    sys.exit(main())
