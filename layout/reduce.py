#!/usr/bin/env python3
"""Parallel finger reduction of an extracted netlist."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def unit(value, suffix):
    return f"{value / SCALE[suffix]:.6g}{suffix}"


def parse_device(line, number_in_file):
    # Split a MOS line into its nets, model and parameters
    fields = line.split()
    if len(fields) < 6 or "=" in "".join(fields[1:6]):
        raise ValueError(f"line {number_in_file}: not a four-terminal device: {line!r}")
    name, drain, gate, source, bulk, model = fields[:6]
    parameters = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or key in parameters:
            raise ValueError(f"line {number_in_file}: bad parameter {field!r}")
        parameters[key] = value
    if "w" not in parameters or "l" not in parameters:
        raise ValueError(f"line {number_in_file}: device {name} has no w or l")
    if "m" in parameters and number(parameters["m"]) != 1.0:
        raise ValueError(f"line {number_in_file}: device {name} has m={parameters['m']}")
    return name, drain, gate, source, bulk, model, parameters


def reduce_lines(lines):
    # Merge fingers that share every net, the model, the length and the other parameters
    merged = {}
    order = []
    output = []
    for index, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0][0] not in "xX" or not set(fields) & set(MOS_MODELS):
            output.append(line)
            continue
        if len(fields) < 6 or fields[5] not in MOS_MODELS:
            raise ValueError(f"line {index}: not a four-terminal device: {line!r}")
        name, drain, gate, source, bulk, model, parameters = parse_device(line, index)
        ends = tuple(sorted((drain, source)))
        fixed = tuple(sorted((key, value) for key, value in parameters.items()
                             if key not in SUMMED + ("ng",)))
        key = (model, ends, gate, bulk, fixed)
        if key not in merged:
            merged[key] = {"name": name, "fingers": 0, **{field: 0.0 for field in SUMMED}}
            order.append(key)
            output.append(key)
        entry = merged[key]
        flipped = drain != ends[0]
        entry["fingers"] += int(number(parameters.get("ng", "1")))
        entry["w"] += number(parameters["w"])
        for area, other in (("ad", "as"), ("pd", "ps")):
            first, second = (other, area) if flipped else (area, other)
            entry[area] += number(parameters.get(first, "0"))
            entry[other] += number(parameters.get(second, "0"))

    # Write each merged device where its first finger stood
    text = []
    for item in output:
        if isinstance(item, str):
            text.append(item)
            continue
        model, (drain, source), gate, bulk, fixed = item
        entry = merged[item]
        fields = [entry["name"], drain, gate, source, bulk, model,
                  f"w={unit(entry['w'], 'u')}", f"ng={entry['fingers']}",
                  f"ad={unit(entry['ad'], 'p')}", f"as={unit(entry['as'], 'p')}",
                  f"pd={unit(entry['pd'], 'u')}", f"ps={unit(entry['ps'], 'u')}"]
        fields += [f"{key}={value}" for key, value in fixed]
        text.append(" ".join(fields))
    return text, len(merged)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="netlist extracted by Magic")
    parser.add_argument("target", type=Path, help="reduced netlist to write")
    arguments = parser.parse_args(argv)
    try:
        lines = arguments.source.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        print(f"reduce: cannot read {arguments.source}: {error}", file=sys.stderr)
        return 2
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"reduce: {arguments.source} holds no subcircuit", file=sys.stderr)
        return 2
    try:
        reduced, devices = reduce_lines(lines)
    except ValueError as error:
        print(f"reduce: {arguments.source}: {error}", file=sys.stderr)
        return 2
    fingers = sum(1 for line in lines if set(line.split()) & set(MOS_MODELS))
    header = [f"* written by layout/reduce.py from {arguments.source.name}: "
              f"{fingers} MOS fingers as {devices} devices"]
    arguments.target.write_text("\n".join(header + reduced) + "\n")
    print(f"reduce: {fingers} MOS fingers into {devices} devices, wrote {arguments.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
