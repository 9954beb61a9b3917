"""Datasheet plots from a sign-off run."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "build" / "signoff" / "henmo" / "spec" / "values.csv"
CORNERS = ["tt", "ss_cold", "ff_hot"]


def read_rows(path):
    if not path.is_file():
        raise SystemExit(f"{path} is missing, run 'make signoff' first")
    with open(path, newline="") as table:
        return list(csv.DictReader(table))


def sweep(rows, row, corner, parameter):
    points = []
    for entry in rows:
        where = entry["where"].split()
        if entry["row"] != row or where[0] != corner:
            continue
        setting = dict(part.split("=") for part in where[1:])
        points.append((float(setting[parameter]), float(entry["value"])))
    if not points:
        raise SystemExit(f"no {row} values at {corner} in {VALUES}")
    return sorted(points)


def main():
    rows = read_rows(VALUES)

    # Plot the LO amplitude sweep
    figure, (gain_axis, steer_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        amplitude, gain = zip(*sweep(rows, "lo_sweep_gain", corner, "vlo"))
        gain_axis.plot(amplitude, gain, marker="o", label=corner)
        amplitude, share = zip(*sweep(rows, "lo_sweep_steer", corner, "vlo"))
        steer_axis.plot(amplitude, share, marker="o", label=corner)
    gain_axis.set_xlabel("LO amplitude, differential (V)")
    gain_axis.set_ylabel("Conversion gain (dB)")
    steer_axis.set_xlabel("LO amplitude, differential (V)")
    steer_axis.set_ylabel("Least on-device share (%)")
    for axis in (gain_axis, steer_axis):
        axis.axvline(0.35, color="grey", linestyle=":")
        axis.grid(True, alpha=0.3)
        axis.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lo_sweep.png", dpi=90)
    print("wrote doc/lo_sweep.png")

    # Plot the RF sweep at typical
    figure, axis = plt.subplots(figsize=(4.5, 3.2))
    frequency, gain = zip(*sweep(rows, "gain_typ", "tt", "frf"))
    axis.plot([f / 1e9 for f in frequency], gain, marker="o")
    axis.axhline(8.0, color="red", linestyle="--", label="limit at tt")
    axis.set_xlabel("RF frequency (GHz), LO at 2.4 GHz")
    axis.set_ylabel("Conversion gain (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "rf_sweep.png", dpi=90)
    print("wrote doc/rf_sweep.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
