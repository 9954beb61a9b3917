"""Model against transistors."""

import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from henmo import measure, modelbench, post, spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
STIMULUS = BENCH / "stimulus.inc"
TONE = BENCH / "tone.inc"
WORKERS = 3

# gain conditions, each a .param line after the stimulus
GAINS = {
    "gain_fit_db": "",
    "gain_f230_db": ".param frf=2.3e9",
    "gain_f250_db": ".param frf=2.5e9",
    "gain_lo020_db": ".param vlo=0.2",
    "gain_lo050_db": ".param vlo=0.5",
    "gain_p20_db": ".param prf=-20",
    "gain_p14_db": ".param prf=-14",
    "gain_iref18_db": ".param iref=18u",
    "gain_iref22_db": ".param iref=22u",
}

# IF levels with the LO running, 12 whole LO periods after the offset bench's settling
CODES = (0, 32, 63)
LEVEL_START = 8e-9
LEVEL_STOP = 13e-9
LEVEL_PERIODS = 12

# model noise, by the name that each part of NMIX is given in the model
MODEL_DEVICE = "n.xdut.nmix"
RF_PARTS = ("input",)
IF_PARTS = ("load",)

FIGURES = [*GAINS, "offset_c32_mv", "step_mv",
           *(f"common_c{code}_v" for code in CODES),
           *(f"supply_c{code}_ma" for code in CODES),
           "noise_db", "feedthrough_db", "settle_ns"]

# error, model figure and the scale of the difference
ERRORS = {
    **{f"error_{name}": (name, "db") for name in GAINS},
    "error_step_pct": ("step_mv", "pct"),
    "error_offset_mv": ("offset_c32_mv", "abs"),
    **{f"error_supply_c{code}_pct": (f"supply_c{code}_ma", "pct") for code in CODES},
    "error_noise_db": ("noise_db", "db"),
    "error_feedthrough_db": ("feedthrough_db", "db"),
    "error_settle_pct": ("settle_ns", "pct"),
}


class Incomplete(ValueError):
    """Some conditions gave no figure; the others are kept in figures."""

    def __init__(self, failures, figures):
        self.failures = dict(failures)
        self.figures = dict(figures)
        lines = "; ".join(f"{name}: {message}" for name, message in self.failures.items())
        super().__init__(f"{len(self.failures)} comparison runs failed: {lines}")


def absolute(path):
    path = Path(path)
    return path if path.is_absolute() else ROOT / path


def expand(text):
    # Inline the project's own includes, since the runs sit in subfolders
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            path = ROOT / match.group(1)
            if not path.is_file():
                raise ValueError(f"{path} is missing")
            lines.append(expand(path.read_text()))
        else:
            lines.append(line)
    return "\n".join(lines)


def head(title, header, includes):
    files = "\n".join(f".include {absolute(path)}" for path in [header, *includes])
    return f"{title}\n{files}\n"


def bench_deck(name, header, includes, dut, instance=True):
    # A bench deck around the DUT, its own top include replaced by the DUT's files
    lines = (BENCH / f"{name}.sp").read_text().splitlines()
    body = [line for line in lines[1:] if line.strip() != ".include circuit/henmo.spice"]
    if instance:
        found = [index for index, line in enumerate(body) if re.match(r"XDUT\s.*\shenmo$", line)]
        if len(found) != 1:
            raise ValueError(f"bench/{name}.sp: no single XDUT instance of henmo")
        body[found[0]] = re.sub(r"\shenmo$", f" {dut}", body[found[0]])
    return head(f"{lines[0]}, {dut}", header, includes) + expand("\n".join(body)) + "\n"


def level_deck(header, includes, dut, code):
    settings = f".param prf=-300 code={code}"
    return f"""{head(f"HENMO IF levels at code {code}, {dut}", header, includes)}\
.include {STIMULUS}
.include {TONE}

* rf terminated by its sources, lo running
{settings}

XDUT vdd 0 rfp rfn lop lon ifp ifn iref en t5 t4 t3 t2 t1 t0 {dut}

.csparam flo={{flo}}
.csparam code={{code}}
.control
save v(ifp) v(ifn) i(vdd)
tran 2p {LEVEL_STOP:g} {LEVEL_START:g} 2p

* name the vectors first, because wrdata reads a leading minus as a subtraction
let offset = v(ifp) - v(ifn)
let common = (v(ifp) + v(ifn))/2
let supply = -i(vdd)
set wr_singlescale
wrdata levels.dat offset common supply
echo "flo = $&flo" > levels.txt
echo "code = $&code" >> levels.txt
echo "start = {LEVEL_START:g}" >> levels.txt
echo "stop = {LEVEL_STOP:g}" >> levels.txt
.endc
.end
"""


def model_noise_deck(header, includes, dut):
    # The noise bench's holds and analyses around the model, the quad held on its own gates
    text = (BENCH / "noise.sp").read_text()
    start = text.find("* IF holds")
    if start < 0:
        raise ValueError("bench/noise.sp: no IF holds")
    return f"""{head(f"HENMO noise with the quad held, {dut}", header, includes)}\
.include {STIMULUS}
.include {TONE}

XDUT vdd 0 rfp rfn lop lon ifp ifn iref en t5 t4 t3 t2 t1 t0 {dut}

* quad state forced on the model's gate nodes
* The LO pins reach LOPG and LONG only through capacitors, and their resistors hold them at VSS.
VLOPG lopg_bias 0 0
VFLP xdut.lopg 0 0
VFLN xdut.long 0 0

{text[start:]}"""


# The enable run holds the LO idle on both sides, so that the transient can take long steps.
# The IF common mode settles as it does with the LO running, within a fraction of a ns at tt.
IDLE_ENABLE = ((r"^VLOP .*$", "VLOP lop_s 0 0"), (r"^VLON .*$", "VLON lon_s 0 0"),
               (r"^tran 5p 460n 0 5p$", "tran 0.1n 460n 0 0.5n"))


def idle_enable_deck(header, includes, dut):
    deck = bench_deck("enable", header, includes, dut)
    for pattern, line in IDLE_ENABLE:
        deck, count = re.subn(pattern, line, deck, flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"bench/enable.sp: {count} lines match {pattern}, expected one")
    return deck


def decks(header, includes, dut):
    # Every run's deck and the post that reads it
    header = absolute(header)
    includes = [absolute(path) for path in includes]
    runs = {}
    for name, settings in GAINS.items():
        runs[name] = (modelbench.gain_deck(header, includes, dut, settings), post.gain)
    for code in CODES:
        runs[f"levels_c{code}"] = (level_deck(header, includes, dut, code), levels)
    if dut == "henmo":
        # The noise bench simulates the schematic stack with the extracted bias block, not the
        # extracted core, because extraction renumbers the devices that it probes.
        runs["noise"] = (bench_deck("noise", header, includes, dut, instance=False), post.noise)
    else:
        runs["noise"] = (model_noise_deck(header, includes, dut), model_noise)
    runs["feedthrough"] = (bench_deck("feedthrough", header, includes, dut), post.feedthrough)
    runs["enable"] = (idle_enable_deck(header, includes, dut), post.enable)
    return runs


def levels(folder):
    # Differential and common IF and the supply, averaged over whole LO periods
    settings = post.read_values(folder / "levels.txt", ["flo", "code", "start", "stop"])
    period = 1.0 / measure._positive("flo", settings["flo"])
    time_points, records = measure.read_wrdata(folder / "levels.dat", 3)
    offset, common, supply = (
        measure.period_average(time_points, values, period, settings["start"], settings["stop"],
                               LEVEL_PERIODS) for values in records)
    if not supply > 0.0:
        raise ValueError(f"{folder}: supply current {supply:g} A does not flow from VDD")
    return {"code": settings["code"], "offset_mv": 1e3 * offset, "common_v": common,
            "supply_ma": 1e3 * supply}


def device_parts(path, device):
    # Noise densities of one device's named parts
    path, densities, repeated = post.noise_densities(path)
    prefix = f"onoise_{device}_"
    parts = {}
    for name, density in densities.items():
        if not name.startswith(prefix):
            continue
        # Two sources of one name would hide one of them, so a second value fails
        if len(repeated[name]) > 1:
            raise ValueError(f"{path}: {name} is given with more than one value")
        parts[name[len(prefix):]] = density
    return parts


def model_totals(path, device=MODEL_DEVICE):
    # Split the model device into its parts, the load's under the load block
    frequency, totals = post.read_noise(path)
    parts = device_parts(path, device)
    if not any(value > 0.0 for value in parts.values()):
        raise ValueError(f"{path}: the model device {device} makes no noise, "
                         "so the model has no noise figure")
    unknown = [name for name in parts if not name.startswith(RF_PARTS + IF_PARTS)]
    if unknown:
        raise ValueError(f"{path}: noise parts {', '.join(unknown)} of {device} are neither "
                         f"{' nor '.join(RF_PARTS + IF_PARTS)}")
    for side in (RF_PARTS, IF_PARTS):
        if not any(value > 0.0 for name, value in parts.items() if name.startswith(side)):
            raise ValueError(f"{path}: {device} has no {side[0]} noise")
    totals.pop(device, None)
    # noise_figure_db sorts devices by block, so the load's parts are keyed as the load block's
    for name, value in parts.items():
        block = "xload" if name.startswith(IF_PARTS) else "xdut"
        totals[f"n.{block}.{name}"] = value
    return frequency, totals


def model_noise(folder):
    # The noise bench's DSB estimate from the model's runs
    settings = post.read_values(folder / "noise.txt", ["frf", "fimage", "fif", "z_high", "z_low"])
    states = []
    for state in ("high", "low"):
        runs = []
        for run, key in (("rf", "frf"), ("image", "fimage"), ("if", "fif")):
            path = folder / f"noise_{state}_{run}.txt"
            frequency, totals = model_totals(path)
            if not math.isclose(frequency, settings[key], rel_tol=1e-6):
                raise ValueError(f"{path} is at {frequency:g} Hz, not {settings[key]:g} Hz")
            runs.append(totals)
        states.append((*runs, settings[f"z_{state}"]))
    return {"nf_dsb_db": post.noise_figure_db(states)}


def simulate(folder, name, deck, reader, osdi):
    begin = time.monotonic()
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(run, osdi)
    spice.run(run, name, deck)
    values = reader(run)
    print(f"{run}: {values} in {time.monotonic() - begin:.0f} s", file=sys.stderr, flush=True)
    return values


def figures(folder, header, includes, dut, osdi=()):
    runs = decks(header, includes, dut)
    results = {}
    failures = {}

    # Run three decks at a time, one thread each
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(simulate, folder, name, deck, reader, osdi)
                   for name, (deck, reader) in runs.items()}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (OSError, RuntimeError, ValueError) as error:
                failures[name] = str(error)
                print(f"{name} failed: {error}", file=sys.stderr, flush=True)

    # Collect the figures of the runs that gave one
    values = {}
    for name in GAINS:
        if name in results:
            values[name] = results[name]["gain_db"]
    offsets = {}
    for code in CODES:
        run = results.get(f"levels_c{code}")
        if run is None:
            continue
        if run["code"] != code:
            failures[f"levels_c{code}"] = f"record is at code {run['code']:g}"
            continue
        offsets[code] = run["offset_mv"]
        values[f"common_c{code}_v"] = run["common_v"]
        values[f"supply_c{code}_ma"] = run["supply_ma"]
    if 32 in offsets:
        values["offset_c32_mv"] = offsets[32]
    if 0 in offsets and 63 in offsets:
        values["step_mv"] = (offsets[63] - offsets[0]) / 63.0
    for name, key, figure in (("noise", "nf_dsb_db", "noise_db"),
                              ("feedthrough", "lo_if_db", "feedthrough_db"),
                              ("enable", "settle_ns", "settle_ns")):
        if name in results:
            values[figure] = results[name][key]
    missing = [name for name in FIGURES if name not in values]
    if failures or missing:
        if missing:
            failures["figures"] = f"no value for {', '.join(missing)}"
        raise Incomplete(failures, values)
    return {name: float(values[name]) for name in FIGURES}


def finite(figures, name, side):
    if name not in figures:
        raise ValueError(f"{side} figures have no {name}")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{side} {name} is not a finite number: {value!r}")
    return float(value)


def compare(transistors, model):
    # Check every figure of both sides, then take each row's error
    for name in FIGURES:
        finite(transistors, name, "transistor")
        finite(model, name, "model")
    errors = {}
    for error, (name, scale) in ERRORS.items():
        reference = transistors[name]
        difference = abs(model[name] - reference)
        if scale == "pct":
            if reference == 0.0:
                raise ValueError(f"transistor {name} is zero, so no relative error")
            difference = 100.0 * difference / abs(reference)
        errors[error] = difference
    return errors
