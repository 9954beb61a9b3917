"""Long model records from the card of a sign-off run."""

import csv
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from henmo import modelbench, post, spice

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "records"
MODEL = ROOT / "model" / "henmo_model.spice"

LO_AMPLITUDES = [0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]
# 10 MHz steps, leaving out 2.40 GHz, which falls on the LO
RF_FREQUENCIES = [2.30e9 + 10e6 * step for step in range(21) if step != 10]
# 10 MHz IF multiples need a 100 ns window
RF_WINDOW = 100e-9


def run_folder(run):
    run = Path(run).resolve()
    for name in ("header.spice", "henmo_fit.inc"):
        if not (run / name).is_file():
            raise ValueError(f"{run / name} is missing, run the model bench first")
    return run / "header.spice", run / "henmo_fit.inc"


def lo_point(arguments):
    header, card, amplitude = arguments
    folder = WORK / "lo" / f"vlo_{amplitude:.2f}"
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder, [modelbench.OSDI])
    settings = f".param vlo={amplitude}"
    spice.run(folder, "p1db", modelbench.p1db_deck(header, card, settings))
    spice.run(folder, "two_tone", modelbench.two_tone_deck(header, card, settings))
    p1db = post.p1db(folder)
    iip3 = post.two_tone(folder)["iip3_dbm"]
    print(f"vlo {amplitude:.2f} V: gain {p1db['small_gain_db']:.2f} dB, "
          f"P1dB {p1db['p1db_dbm']:.2f} dBm, IIP3 {iip3:.2f} dBm", flush=True)
    return amplitude, p1db["small_gain_db"], p1db["p1db_dbm"], iip3


def rf_point(arguments):
    header, card, frequency = arguments
    folder = WORK / "rf" / f"frf_{frequency / 1e6:.0f}"
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder, [modelbench.OSDI])
    deck = modelbench.gain_deck(header, [card, MODEL], "henmo_model",
                                f".param frf={frequency:.6g}", RF_WINDOW)
    spice.run(folder, "gain", deck)
    gain = post.gain(folder)["gain_db"]
    print(f"frf {frequency / 1e9:.2f} GHz: gain {gain:.2f} dB", flush=True)
    return frequency, gain


def transistor_points(values, row, parameter, scale):
    # One swept row of the same run at typical, keyed by its setting in integer units
    points = {}
    with open(values, newline="") as table:
        for entry in csv.DictReader(table):
            where = entry["where"].split()
            if entry["row"] == row and where[0] == "tt":
                setting = dict(part.split("=") for part in where[1:])
                points[round(scale * float(setting[parameter]))] = float(entry["value"])
    if not points:
        raise ValueError(f"{values}: no {row} values at tt")
    return points


def column(points, key):
    value = points.get(key, math.nan)
    return "" if math.isnan(value) else f"{value:.3f}"


def write(output, sources, header, rows):
    source = " and ".join(os.path.relpath(Path(path).resolve(), ROOT) for path in sources)
    with open(output, "w", newline="") as table:
        table.write(f"# written by python3 -m henmo.records from {source}\n")
        writer = csv.writer(table)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"wrote {output}")


def main(argv):
    if len(argv) != 5 or argv[1] not in ("lo", "rf"):
        print("usage: python3 -m henmo.records lo|rf RUN VALUES OUTPUT", file=sys.stderr)
        return 2
    if not modelbench.OSDI.is_file():
        raise ValueError(f"{modelbench.OSDI} is missing, run make osdi")
    header, card = run_folder(argv[2])
    workers = max(1, (os.cpu_count() or 2) // 2)

    # Model gain, P1dB and IIP3 against the LO amplitude, beside the transistors' gain
    if argv[1] == "lo":
        points = transistor_points(argv[3], "lo_sweep_gain", "vlo", 1000)
        with ProcessPoolExecutor(workers) as pool:
            rows = list(pool.map(lo_point, [(header, card, amplitude)
                                            for amplitude in LO_AMPLITUDES]))
        table = [[f"{amplitude:.2f}", f"{gain:.3f}", column(points, round(1000 * amplitude)),
                  f"{p1db:.2f}", f"{iip3:.2f}"] for amplitude, gain, p1db, iip3 in rows]
        write(argv[4], [card, argv[3]], ["vlo_v", "model_gain_db", "transistor_gain_db",
                                         "model_p1db_dbm", "model_iip3_dbm"], table)
        return 0

    # Model gain against RF frequency, beside the transistors' six points
    points = transistor_points(argv[3], "gain_typ", "frf", 1)
    missing = set(points) - {round(frequency) for frequency in RF_FREQUENCIES}
    if missing:
        raise ValueError(f"transistor points {sorted(missing)} are off the model's grid")
    with ProcessPoolExecutor(workers) as pool:
        rows = list(pool.map(rf_point, [(header, card, frequency)
                                        for frequency in RF_FREQUENCIES]))
    table = [[f"{frequency / 1e9:.2f}", f"{gain:.3f}", column(points, round(frequency))]
             for frequency, gain in rows]
    write(argv[4], [card, argv[3]], ["frf_ghz", "model_gain_db", "transistor_gain_db"], table)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, RuntimeError, ValueError) as error:
        print(f"records failed: {error!r}", file=sys.stderr)
        sys.exit(1)
