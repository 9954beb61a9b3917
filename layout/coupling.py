#!/usr/bin/env python3
"""Mirror check of the differential nets in an extracted netlist."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))

from reduce import number  # noqa: E402

DEFAULT_NETLIST = ROOT / "build" / "extracted" / "henmo_bias.spice"

# Limits in fF
PAIR_LIMIT = 0.5
CROSS_LIMIT = 0.05

# Bias block's gate pairs, and the LO pairs that must couple alike into the RF pairs
PAIRS = [("RFPG", "RFNG"), ("LOPG", "LONG")]
AGGRESSORS = [("LOP", "LON"), ("LOPG", "LONG")]
VICTIMS = [("RFP", "RFN"), ("RFPG", "RFNG")]

GROUND = "VSS"
class NetlistError(Exception):
    pass


def logical_lines(text):
    # Join continuation lines and drop comments
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_capacitance(path):
    # Sum every capacitor into a symmetric table in fF, ground named as VSS
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    table = {}
    count = 0
    for line in logical_lines(path.read_text()):
        fields = line.split()
        if fields[0][0].lower() != "c":
            continue
        values = [field for field in fields[3:] if "=" not in field]
        if len(fields) < 4 or len(values) != 1:
            raise NetlistError(f"unparsed capacitor: {line}")
        first, second = (GROUND if node in ("0", "gnd", "GND") else node for node in fields[1:3])
        try:
            value = number(values[0]) * 1e15
        except ValueError as error:
            raise NetlistError(f"unparsed capacitor: {line}") from error
        count += 1
        if first == second:
            continue
        for near, far in ((first, second), (second, first)):
            row = table.setdefault(near, {})
            row[far] = row.get(far, 0.0) + value
    if count == 0:
        raise NetlistError(f"no capacitors in {path}")
    return table


def total(table, net):
    return sum(table[net].values())


def mirror_map(pairs):
    mirror = {}
    for first, second in pairs:
        mirror[first] = second
        mirror[second] = first
    return mirror


def compare_pair(table, first, second, mirror, limit):
    # Total and every neighbour of one net against its mirror's, worst first
    rows = [("total", total(table, first), total(table, second))]
    neighbours = set(table[first]) | {mirror.get(net, net) for net in table[second]}
    for net in sorted(neighbours - {first, second}):
        image = mirror.get(net, net)
        rows.append((net, table[first].get(net, 0.0), table[second].get(image, 0.0)))
    failures = [row for row in rows if abs(row[1] - row[2]) > limit]
    return rows, failures


def compare_cross(table, aggressor, victim):
    # Each LO net into each RF net against its mirror's coupling into the mirror net
    (a, a_bar), (v, v_bar) = aggressor, victim
    rows = []
    for source, target, source_image, target_image in ((a, v, a_bar, v_bar), (a, v_bar, a_bar, v)):
        rows.append((f"{source}->{target}", table[source].get(target, 0.0),
                     f"{source_image}->{target_image}", table[source_image].get(target_image, 0.0)))
    failures = [row for row in rows if abs(row[1] - row[3]) > CROSS_LIMIT]
    return rows, failures


def check(table, pairs, crosses, out=sys.stdout):
    # Return the failed comparisons, after printing every table
    named = sorted({net for pair in pairs for net in pair} | {net for cross in crosses for pair in cross for net in pair})
    missing = [net for net in named if net not in table]
    if missing:
        raise NetlistError(f"nets not in the netlist: {' '.join(missing)}")
    mirror = mirror_map(list(pairs) + [pair for cross in crosses for pair in cross])
    failures = []

    # Print each named net's total and couplings
    for net in named:
        print(f"{net}: total {total(table, net):.3f} fF", file=out)
        for other, value in sorted(table[net].items(), key=lambda item: -item[1]):
            print(f"  {other:16} {value:8.3f} fF", file=out)

    # Compare the gate pairs
    for first, second in pairs:
        rows, failed = compare_pair(table, first, second, mirror, PAIR_LIMIT)
        print(f"\n{first} against {second} (limit {PAIR_LIMIT:g} fF)", file=out)
        print(f"  {'to':16} {first:>9} {second:>9} {'diff':>9}", file=out)
        for net, left, right in rows:
            mark = "  FAIL" if (net, left, right) in failed else ""
            print(f"  {net:16} {left:9.3f} {right:9.3f} {left - right:+9.3f}{mark}", file=out)
        failures += [f"{first}/{second} {net} differ by {left - right:+.3f} fF" for net, left, right in failed]

    # Compare the LO couplings into the RF nets
    if crosses:
        print(f"\nLO into RF against the mirror (limit {CROSS_LIMIT:g} fF)", file=out)
    for aggressor, victim in crosses:
        rows, failed = compare_cross(table, aggressor, victim)
        for name, value, image, image_value in rows:
            mark = "  FAIL" if (name, value, image, image_value) in failed else ""
            print(f"  {name:12} {value:7.3f}  {image:12} {image_value:7.3f}  {value - image_value:+7.3f}{mark}",
                  file=out)
        failures += [f"{name} {value:.3f} fF against {image} {image_value:.3f} fF"
                     for name, value, image, image_value in failed]
    return failures


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=str(DEFAULT_NETLIST))
    parser.add_argument("--pair", nargs=2, action="append", metavar=("NET", "MIRROR"),
                        help="a net and its mirror, compared in total and to each neighbour")
    parser.add_argument("--cross", nargs=4, action="append", metavar=("A", "A_MIRROR", "V", "V_MIRROR"),
                        help="an aggressor pair whose couplings into a victim pair must match")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    pairs = [tuple(pair) for pair in arguments.pair] if arguments.pair else PAIRS
    if arguments.cross:
        crosses = [((a, b), (c, d)) for a, b, c, d in arguments.cross]
    elif arguments.pair:
        crosses = []
    else:
        crosses = [(aggressor, victim) for aggressor in AGGRESSORS for victim in VICTIMS]
    print(f"reading {arguments.netlist}", flush=True)
    try:
        table = read_capacitance(arguments.netlist)
        failures = check(table, pairs, crosses)
    except NetlistError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 2
    for failure in failures:
        print(f"FAIL {failure}")
    print("coupling: " + (f"{len(failures)} failed" if failures else "mirrors match"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
