"""Trim search bench on the transistor netlist."""

import math
import os
import re
import sys
import tomllib
from pathlib import Path

from henmo import measure, spice, trim

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "henmo.limits.toml"
# The gate bias settles with 4 kohm and 1 pF, and 8 ns leaves under 0.1 uV of drift at the IF.
SETTLE = 8e-9
STOP = 13e-9
# 5 ns at 2.4 GHz, the window of the offset bench
PERIODS = 12


def typical_corner(limits=LIMITS):
    corners = tomllib.loads(Path(limits).read_text())["corner"]
    for corner in corners:
        if corner["name"] == "tt":
            return corner
    raise ValueError(f"{limits}: no corner named tt")


def typical_header(header, corner):
    # Move each library section, the temperature and the supply to the typical corner
    wanted = {"mos": corner["process"], "dio": corner["process"],
              "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"),
              "hbt": corner.get("hbt", "typ")}
    lines = []
    seen = set()
    for line in header.splitlines():
        library = re.match(r"(\.lib\s+\S+\s+)(mos|dio|res|cap|hbt)_([a-z]+)(_mismatch)?\s*$", line)
        if library:
            prefix, kind, _, mismatch = library.groups()
            line = f"{prefix}{kind}_{wanted[kind]}{mismatch or ''}"
            seen.add(kind)
        elif re.match(r"\.temp\s", line):
            line = f".temp {corner['temp']}"
            seen.add("temp")
        elif re.match(r"\.param\s+vdd\s*=", line):
            line = f".param vdd={corner['vdd']}"
            seen.add("vdd")
        lines.append(line)
    missing = {"mos", "res", "cap", "temp", "vdd"} - seen
    if missing:
        raise ValueError(f"header lacks {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def offset_at(folder, header, netlist, label, code):
    # Run one transient with the RF terminated, then average over the window's LO periods
    name = f"{label}_{code:02d}"
    record = folder / f"{name}.dat"
    text = f"""HENMO trim point {label} code {code}
.include {header}
.include {netlist}
.include {ROOT / 'circuit' / 'henmo.spice'}
.include {ROOT / 'bench' / 'stimulus.inc'}
.include {ROOT / 'bench' / 'tone.inc'}
.param prf=-300 code={code}
XDUT vdd 0 rfp rfn lop lon ifp ifn iref en t5 t4 t3 t2 t1 t0 henmo
.csparam flo={{flo}}
.control
save v(ifp) v(ifn)
tran 2p {STOP} {SETTLE} 2p
wrdata {record.name} v(ifp)-v(ifn)
echo "flo = $&flo" > {name}.txt
.endc
.end
"""
    spice.run(folder, name, text)
    period = 1.0 / read_flo(folder / f"{name}.txt")
    time, (offset,) = measure.read_wrdata(record, 1)
    value = measure.period_average(time, offset, period, SETTLE, STOP, PERIODS)
    print(f"{label} code {code}: offset {1e3 * value:+.4f} mV", flush=True)
    return value


def read_flo(path):
    text = path.read_text().strip()
    match = re.fullmatch(r"flo\s*=\s*(\S+)", text)
    try:
        frequency = float(match.group(1)) if match else math.nan
    except ValueError:
        frequency = math.nan
    if not (math.isfinite(frequency) and frequency > 0.0):
        raise ValueError(f"{path}: no usable LO frequency in {text!r}")
    return frequency


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ["SIGNOFF_CORNER"]
    spice.write_spiceinit(folder)

    # Search at the typical corner with the same mismatch sample
    typical = folder / "header_typical.spice"
    typical.write_text(typical_header(header.read_text(), typical_corner()))
    result = trim.search(lambda code: offset_at(folder, typical, netlist, "typical", code))
    state = "saturated" if result.saturated else "within range"
    print(f"search kept code {result.code} ({state}) after {len(result.measurements)} points")

    # Hold that code at the run's own corner
    if corner == "tt":
        held = result.residual
    else:
        held = offset_at(folder, header, netlist, corner, result.code)

    print(f"residual_mv = {1e3 * abs(result.residual):.5g}")
    print(f"held_mv = {1e3 * abs(held):.5g}")
    print(f"untrimmed_mv = {1e3 * abs(result.untrimmed):.5g}")
    print(f"code = {result.code}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"trim bench failed: {error!r}", file=sys.stderr)
        sys.exit(1)
