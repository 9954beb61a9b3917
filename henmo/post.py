"""Bench figures from ngspice records."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from henmo import measure, model

# fundamental conversion of a hard-switched quad
CONVERSION = 2.0 / math.pi
# noise sources of the bench: the RF source resistors, the blocks converted from RF, and the
# blocks that act at the IF, by their instance names in the noise deck
SOURCE = ("rrfp", "rrfn")
RF_BLOCKS = ("xbias", "xgm")
IF_BLOCKS = ("xload", "xquad", "xsw", "xdac")

# stimulus levels at the gates
# The RF network (50 ohm a side, 1 pF, 74 ohm to VRF) puts 0.53 of the open-circuit peak on the
# pair's gates at 2.42 GHz. Simulation gave 0.48 to 0.51 over the sign-off corners and the band
# from 2.3 to 2.5 GHz, the terminations' 14% alone could take it to about 0.45 or 0.57, and the
# I/Q pair's gates in parallel take 0.4 dB off. A window of 3 dB about 0.53 holds all of these and
# still fails a missing tone or one a factor of 2 off.
RF_SHARE = 0.53
# The LO reaches the quad gates nearly whole (0.91 to 0.94 of it at the corners), a square wave
# whose fundamental is 4/pi of its peak.
LO_SHARE = 4.0 / math.pi
LEVEL_WINDOW_DB = 3.0
# A stimulus must also be the largest line within this distance of its frequency.
NEAR_HZ = 100e6


def read_text(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from error
    return path, text


def read_values(path, names):
    path, text = read_text(path)
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            number_value = float(value)
        except ValueError:
            number_value = math.nan
        if not equals or not math.isfinite(number_value) or name.strip() in values:
            raise ValueError(f"{path}:{number}: not a new 'name = number': {line.strip()!r}")
        values[name.strip()] = number_value
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values


def read_levels(path, count=measure.DAC_CODES):
    path, text = read_text(path)
    levels = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            code, level = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: not 'code level': {line.strip()!r}") from None
        if len(fields) != 2 or code in levels or not math.isfinite(level):
            raise ValueError(f"{path}:{number}: bad or repeated entry: {line.strip()!r}")
        levels[code] = level
    if sorted(levels) != list(range(count)):
        raise ValueError(f"{path}: codes {sorted(levels)[:3]}... are not 0 to {count - 1}")
    return [levels[code] for code in range(count)]


def check_stimulus(time, values, frequency, expected, name):
    # Hold the tone within the window about its expected peak, then against its neighbours
    expected = measure._positive("expected peak", expected)
    amplitude = measure.tone_amplitude(time, values, frequency)
    low, high = (expected * 10.0 ** (sign * LEVEL_WINDOW_DB / 20.0) for sign in (-1, 1))
    print(f"{name}: {1e3 * amplitude:.4g} mV at {frequency / 1e9:g} GHz, "
          f"{amplitude / expected:.3f} of the expected {1e3 * expected:.4g} mV", file=sys.stderr)
    if not low <= amplitude <= high:
        raise ValueError(f"{name} is {1e3 * amplitude:.4g} mV at {frequency:g} Hz, outside "
                         f"{1e3 * low:.4g} to {1e3 * high:.4g} mV for the level that the deck states")
    line, size = measure.largest_line(time, values, frequency, NEAR_HZ)
    if not math.isclose(line, frequency, rel_tol=1e-9):
        raise ValueError(f"{name}: the line at {line:g} Hz ({1e3 * size:.4g} mV) is larger than "
                         f"the tone at {frequency:g} Hz")
    return amplitude


def rf_expected(level_dbm):
    return RF_SHARE * model.open_peak(level_dbm)


def gain(folder):
    settings = read_values(folder / "gain.txt", ["frf", "flo", "prf", "start"])
    time, (if_diff, rf_diff) = measure.read_wrdata(folder / "gain.dat", 2)
    time, (if_diff, rf_diff) = measure.window(time, [if_diff, rf_diff], settings["start"])
    check_stimulus(time, rf_diff, settings["frf"], rf_expected(settings["prf"]),
                   "RF at the pair's gates")
    f_if = abs(settings["frf"] - settings["flo"])
    value = measure.conversion_gain_db(time, if_diff, rf_diff, f_if, settings["frf"])
    return {"gain_db": value}


def feedthrough(folder):
    settings = read_values(folder / "feedthrough.txt", ["flo", "vlo", "start"])
    time, (if_diff, lo_diff) = measure.read_wrdata(folder / "feedthrough.dat", 2)
    time, (if_diff, lo_diff) = measure.window(time, [if_diff, lo_diff], settings["start"])
    drive = check_stimulus(time, lo_diff, settings["flo"], LO_SHARE * settings["vlo"],
                           "LO at the quad gates")
    leak = measure.tone_amplitude(time, if_diff, settings["flo"])
    if leak == 0.0:
        raise ValueError("no tone at the LO frequency at the IF")
    return {"lo_if_db": 20.0 * math.log10(leak / drive)}


def window_gains(folder):
    # Read the staircase levels, then take each window's gain
    settings = read_values(folder / "p1db.txt", ["frf", "flo", "step", "settle", "p0"])
    count = 0
    while f"p{count}" in settings:
        count += 1
    if count != len(settings) - 4:
        raise ValueError(f"{folder / 'p1db.txt'}: levels are not p0 to p{count - 1}")
    levels = [settings[f"p{index}"] for index in range(count)]
    time, (if_diff, rf_diff) = measure.read_wrdata(folder / "p1db.dat", 2)
    f_if = abs(settings["frf"] - settings["flo"])
    if not f_if > 0.0:
        raise ValueError("RF and LO are at one frequency")
    gains = []
    for index in range(count):
        start = index * settings["step"] + settings["settle"]
        keep = (time >= start - 1e-15) & (time <= start + 1.0 / f_if + 1e-15)
        if np.count_nonzero(keep) < measure.MIN_SAMPLES or time[-1] < start + 1.0 / f_if - 1e-15:
            raise ValueError(f"window {index} at {start:g} s is not in the record")
        check_stimulus(time[keep], rf_diff[keep], settings["frf"], rf_expected(levels[index]),
                       f"RF at the pair's gates in window {index}")
        gains.append(measure.conversion_gain_db(time[keep], if_diff[keep], rf_diff[keep],
                                                f_if, settings["frf"]))
    return levels, gains


def p1db(folder):
    levels, gains = window_gains(folder)
    for level, gain_db in zip(levels, gains):
        print(f"{level:+.1f} dBm: gain {gain_db:.3f} dB", file=sys.stderr)
    return {"p1db_dbm": measure.compression_point(levels, gains),
            "small_gain_db": gains[0]}


def two_tone(folder):
    # Each window's fundamentals and third-order products at the IF
    settings = read_values(folder / "two_tone.txt",
                           ["f1", "f2", "flo", "step", "settle", "window", "p0"])
    count = 0
    while f"p{count}" in settings:
        count += 1
    if count != len(settings) - 6:
        raise ValueError(f"{folder / 'two_tone.txt'}: levels are not p0 to p{count - 1}")
    f1, f2, flo = settings["f1"], settings["f2"], settings["flo"]
    tones = [abs(f1 - flo), abs(f2 - flo), abs(2 * f1 - f2 - flo), abs(2 * f2 - f1 - flo)]
    if min(tones) <= 0.0 or len({round(tone) for tone in tones}) != 4:
        raise ValueError(f"tones and products do not fall apart at the IF: {tones}")
    time, (if_diff,) = measure.read_wrdata(folder / "two_tone.dat", 1)
    values = []
    for index in range(count):
        start = index * settings["step"] + settings["settle"]
        stop = start + settings["window"]
        keep = (time >= start - 1e-15) & (time <= stop + 1e-15)
        if np.count_nonzero(keep) < measure.MIN_SAMPLES or time[-1] < stop - 1e-15:
            raise ValueError(f"window {index} at {start:g} s is not in the record")
        lower, upper, lower_product, upper_product = (
            measure.tone_amplitude(time[keep], if_diff[keep], tone) for tone in tones)
        value = model.iip3_dbm(settings[f"p{index}"], [lower, upper],
                               [lower_product, upper_product])
        print(f"{settings[f'p{index}']:+.1f} dBm a tone: IIP3 {value:.2f} dBm", file=sys.stderr)
        values.append(value)
    return {"iip3_dbm": values[0]}


def settling_time(time, values, start, period, tolerance, final_span):
    # Average over one period, then find the last time outside the band about the final level
    time, values = measure.window(time, [values], start)
    values = values[0]
    period = measure._positive("period", period)
    final_span = measure._positive("final span", final_span)
    if time[-1] - time[0] < final_span + 2.0 * period:
        raise ValueError("record too short for its final span")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    ends = time[time >= time[0] + period]
    average = (np.interp(ends, time, area) - np.interp(ends - period, time, area)) / period
    final_start = time[-1] - final_span
    final = float(np.mean(average[ends >= final_start]))
    outside = np.flatnonzero(np.abs(average - final) > tolerance)
    if outside.size == 0:
        return 0.0, final
    last = ends[outside[-1]]
    if last >= final_start:
        raise ValueError(f"not settled within {tolerance:g} before the final span")
    return float(last - start), final


def enable(folder):
    settings = read_values(folder / "enable.txt", ["flo", "ton"])
    time, (common,) = measure.read_wrdata(folder / "enable.dat", 1)
    period = 1.0 / measure._positive("flo", settings["flo"])
    # Count from the middle of the 1 ns enable edge
    start = settings["ton"] + 0.5e-9
    settle, final = settling_time(time, common, start, period, 1e-3, 100e-9)
    return {"settle_ns": 1e9 * settle, "common_mode_v": final}


def dac(folder):
    linearity = measure.dac_linearity(read_levels(folder / "dac.txt"))
    return {
        "lsb_mv": 1e3 * linearity.lsb,
        "range_mv": 1e3 * linearity.range,
        "dnl_lsb": linearity.dnl,
        "step_min_lsb": linearity.step_min,
    }


def noise_densities(path):
    # Each printed density by name, the first value kept, and every value that a name was given
    path, text = read_text(path)
    densities = {}
    repeated = {}
    for number, line in enumerate(text.splitlines(), start=1):
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if not equals or not name.startswith(("onoise_", "inoise_", "frequency")):
            continue
        try:
            density = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not math.isfinite(density) or density < 0.0:
            raise ValueError(f"{path}:{number}: bad density: {line.strip()!r}")
        repeated.setdefault(name, set()).add(density)
        densities.setdefault(name, density)
    return path, densities, repeated


def read_noise(path):
    # Keep each device's total density, not its parts, and check them against the sum
    path, densities, repeated = noise_densities(path)
    if "onoise_spectrum" not in densities or "frequency" not in densities:
        raise ValueError(f"{path}: no onoise_spectrum or frequency")
    devices = [name for name in densities
               if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {name[len("onoise_"):]: densities[name] for name in devices
              if not any(name.startswith(other + "_") for other in devices if other != name)}
    # ngspice repeats some parts of a device with other values, but never a total
    for name in list(totals) + ["spectrum"]:
        if len(repeated["onoise_" + name]) > 1:
            raise ValueError(f"{path}: onoise_{name} is given with more than one value")
    total = math.sqrt(sum(value ** 2 for value in totals.values()))
    if not math.isclose(total, densities["onoise_spectrum"], rel_tol=1e-3):
        raise ValueError(f"{path}: device densities sum to {total:g}, "
                         f"not the spectrum's {densities['onoise_spectrum']:g}")
    return densities["frequency"], totals


def block(device):
    # ngspice names a device in a subcircuit as type.block.device
    fields = device.split(".")
    return fields[1] if len(fields) > 1 else device


def is_if_side(device):
    return block(device) in IF_BLOCKS


def check_blocks(path, totals, blocks):
    # A block that makes no noise in its run was left out of the netlist or renamed
    quiet = [name for name in blocks
             if not any(value > 0.0 for device, value in totals.items() if block(device) == name)]
    if quiet:
        raise ValueError(f"{path}: no noise from {', '.join(quiet)}")


def noise_figure_db(states):
    # Convert each RF sideband into the IF with (2/pi)^2, then add the IF side as it is
    converted = CONVERSION ** 2
    added = source = 0.0
    for rf, image, at_if, impedance in states:
        if not (math.isfinite(impedance) and impedance > 0.0):
            raise ValueError(f"IF impedance {impedance!r} is not positive")
        for sideband in (rf, image):
            if not all(name in sideband for name in SOURCE):
                raise ValueError(f"source resistors {', '.join(SOURCE)} are missing")
            added += converted * impedance ** 2 * sum(
                value ** 2 for name, value in sideband.items() if not is_if_side(name))
            source += converted * impedance ** 2 * sum(sideband[name] ** 2 for name in SOURCE)
        if not any(is_if_side(name) for name in at_if):
            raise ValueError("no IF-side device in the IF run")
        added += sum(value ** 2 for name, value in at_if.items() if is_if_side(name))
    if not source > 0.0:
        raise ValueError("source resistors make no noise")
    return 10.0 * math.log10(added / source)


def noise(folder):
    settings = read_values(folder / "noise.txt", ["frf", "fimage", "fif", "z_high", "z_low"])
    states = []
    for state in ("high", "low"):
        runs = []
        for run, key, blocks in (("rf", "frf", RF_BLOCKS), ("image", "fimage", RF_BLOCKS),
                                 ("if", "fif", IF_BLOCKS)):
            path = folder / f"noise_{state}_{run}.txt"
            frequency, totals = read_noise(path)
            check_blocks(path, totals, blocks)
            if not math.isclose(frequency, settings[key], rel_tol=1e-6):
                raise ValueError(f"noise_{state}_{run}.txt is at {frequency:g} Hz, "
                                 f"not {settings[key]:g} Hz")
            runs.append(totals)
        states.append((*runs, settings[f"z_{state}"]))
    return {"nf_dsb_db": noise_figure_db(states)}


BENCHES = {"gain": gain, "feedthrough": feedthrough, "dac": dac, "noise": noise, "p1db": p1db,
           "enable": enable}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m henmo.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](Path(folder))
    except ValueError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
