"""Bench figures from ngspice records."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from henmo import measure

BOLTZMANN = 1.380649e-23
SOURCE_OHMS = 100.0
# Power share of the source noise that lands in the two sidebands of a hard-switched mixer, 2 (2/pi)^2
SIDEBAND_SHARE = 8.0 / math.pi ** 2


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


def gain(folder):
    settings = read_values(folder / "gain.txt", ["frf", "flo", "start"])
    time, (if_diff, rf_diff) = measure.read_wrdata(folder / "gain.dat", 2)
    time, (if_diff, rf_diff) = measure.window(time, [if_diff, rf_diff], settings["start"])
    f_if = abs(settings["frf"] - settings["flo"])
    value = measure.conversion_gain_db(time, if_diff, rf_diff, f_if, settings["frf"])
    return {"gain_db": value}


def feedthrough(folder):
    settings = read_values(folder / "feedthrough.txt", ["flo", "start"])
    time, (if_diff, lo_diff) = measure.read_wrdata(folder / "feedthrough.dat", 2)
    time, (if_diff, lo_diff) = measure.window(time, [if_diff, lo_diff], settings["start"])
    leak = measure.tone_amplitude(time, if_diff, settings["flo"])
    drive = measure.tone_amplitude(time, lo_diff, settings["flo"])
    if leak == 0.0 or drive == 0.0:
        raise ValueError("no tone at the LO frequency")
    return {"lo_if_db": 20.0 * math.log10(leak / drive)}


def dac(folder):
    linearity = measure.dac_linearity(read_levels(folder / "dac.txt"))
    return {
        "lsb_mv": 1e3 * linearity.lsb,
        "range_mv": 1e3 * linearity.range,
        "dnl_lsb": linearity.dnl,
        "step_min_lsb": linearity.step_min,
    }


def noise_figure_db(input_noise, temperature_c):
    # Average the held states, then count only the two sidebands of the source noise
    density = np.asarray(input_noise, dtype=float)
    if density.size == 0 or not np.all(np.isfinite(density)) or np.any(density <= 0.0):
        raise ValueError(f"input noise {input_noise!r} is not a set of positive numbers")
    kelvin = temperature_c + 273.15
    if not kelvin > 0.0:
        raise ValueError(f"temperature {temperature_c} C is below absolute zero")
    held = np.mean(density ** 2) / (4.0 * BOLTZMANN * kelvin * SOURCE_OHMS)
    return 10.0 * math.log10(held / SIDEBAND_SHARE)


def noise(folder):
    settings = read_values(folder / "noise.txt", ["inoise_high", "inoise_low"])
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise ValueError("SIGNOFF_TEMP is not set to a temperature") from None
    value = noise_figure_db([settings["inoise_high"], settings["inoise_low"]], temperature)
    return {"nf_dsb_db": value}


BENCHES = {"gain": gain, "feedthrough": feedthrough, "dac": dac, "noise": noise}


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
