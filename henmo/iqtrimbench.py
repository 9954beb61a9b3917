"""Trim search on each channel of the I/Q pair."""

import os
import sys
from pathlib import Path

from henmo import measure, spice, trim, trimbench

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "henmo_iq.limits.toml"
# The divider starts 50 ps in and the LO lines rest at their average, so the gates settle with the
# 46 kohm gate resistors from a small error.
SETTLE = 10e-9
STOP = 15e-9
# 5 ns at 2.4 GHz
PERIODS = 12


def offsets_at(folder, header, netlist, label, code_i, code_q):
    # Run one transient with the RF terminated, then average each IF over the window's LO periods
    name = f"{label}_i{code_i:02d}_q{code_q:02d}"
    record = folder / f"{name}.dat"
    text = f"""HENMO I/Q trim point {label} codes {code_i} {code_q}
.include {header}
.include {netlist}
.include {ROOT / 'circuit' / 'henmo_iq.spice'}
.include {ROOT / 'bench' / 'iq_stimulus.inc'}
.include {ROOT / 'bench' / 'iq_start.inc'}
.include {ROOT / 'bench' / 'tone.inc'}
.param prf=-300 codei={code_i} codeq={code_q}
XDUT vdd 0 rfp rfn lo2p lo2n ifip ifin ifqp ifqn iref en
+ ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0 henmo_iq
.csparam flo={{flo}}
.control
save v(ifip) v(ifin) v(ifqp) v(ifqn)
tran 2p {STOP} {SETTLE} 2p
wrdata {record.name} v(ifip)-v(ifin) v(ifqp)-v(ifqn)
echo "flo = $&flo" > {name}.txt
.endc
.end
"""
    spice.run(folder, name, text)
    period = 1.0 / trimbench.read_flo(folder / f"{name}.txt")
    time, records = measure.read_wrdata(record, 2)
    values = [measure.period_average(time, offset, period, SETTLE, STOP, PERIODS)
              for offset in records]
    print(f"{label} codes {code_i} {code_q}: offsets {1e3 * values[0]:+.4f} "
          f"{1e3 * values[1]:+.4f} mV", flush=True)
    return values


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ["SIGNOFF_CORNER"]
    spice.write_spiceinit(folder)

    # Search each channel at the typical corner with the same mismatch sample, the other at code 32
    typical = folder / "header_typical.spice"
    typical.write_text(trimbench.typical_header(header.read_text(),
                                                trimbench.typical_corner(LIMITS)))
    found_i = trim.search(lambda code: offsets_at(folder, typical, netlist, "typical", code, 32)[0])
    found_q = trim.search(lambda code: offsets_at(folder, typical, netlist, "typical",
                                                  found_i.code, code)[1])
    for channel, result in (("I", found_i), ("Q", found_q)):
        state = "saturated" if result.saturated else "within range"
        print(f"{channel} search kept code {result.code} ({state}) after "
              f"{len(result.measurements)} points")

    # Hold both codes, at the typical corner and at the run's own corner
    residual = offsets_at(folder, typical, netlist, "typical", found_i.code, found_q.code)
    if corner == "tt":
        held = residual
    else:
        held = offsets_at(folder, header, netlist, corner, found_i.code, found_q.code)

    for index, channel in enumerate("iq"):
        result = (found_i, found_q)[index]
        print(f"residual_{channel}_mv = {1e3 * abs(residual[index]):.5g}")
        print(f"held_{channel}_mv = {1e3 * abs(held[index]):.5g}")
        print(f"untrimmed_{channel}_mv = {1e3 * abs(result.untrimmed):.5g}")
        print(f"code_{channel} = {result.code}")
    print(f"residual_mv = {1e3 * max(abs(value) for value in residual):.5g}")
    print(f"held_mv = {1e3 * max(abs(value) for value in held):.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"I/Q trim bench failed: {error!r}", file=sys.stderr)
        sys.exit(1)
