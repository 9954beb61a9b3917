"""Datasheet plots from a sign-off run."""

import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from henmo import measure, post  # noqa: E402

RUN = ROOT / "build" / "signoff" / "henmo" / "spec"
VALUES = RUN / "values.csv"
RECORDS = ROOT / "doc" / "records"
CORNERS = ["tt", "ss_cold", "ff_hot"]


def read_rows(path):
    if not path.is_file():
        raise SystemExit(f"{path} is missing, run 'make signoff' first")
    with open(path, newline="") as table:
        return list(csv.DictReader(line for line in table if not line.startswith("#")))


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=90)
    plt.close(figure)
    print(f"wrote doc/{name}")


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
    gain_axis.set_xlabel("LO, differential peak (V)")
    gain_axis.set_ylabel("Conversion gain (dB)")
    steer_axis.set_xlabel("LO, differential peak (V)")
    steer_axis.set_ylabel("Least on-device share (%)")
    for axis in (gain_axis, steer_axis):
        axis.axvline(0.35, color="grey", linestyle=":")
        axis.grid(True, alpha=0.3)
        axis.legend()
    save(figure, "lo_sweep.png")

    # Plot the RF sweep at typical, transistors and model
    figure, axis = plt.subplots(figsize=(4.8, 3.2))
    frequency, gain = zip(*sweep(rows, "gain_typ", "tt", "frf"))
    axis.plot([f / 1e9 for f in frequency], gain, marker="o", linestyle="none",
              label="transistors, extracted")
    model = read_rows(RECORDS / "model_rf.csv")
    axis.plot([float(entry["frf_ghz"]) for entry in model],
              [float(entry["model_gain_db"]) for entry in model], label="model")
    axis.axhline(8.0, color="red", linestyle="--", label="limit at tt")
    axis.set_xlabel("RF frequency (GHz), LO at 2.4 GHz")
    axis.set_ylabel("Conversion gain (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "rf_sweep.png")

    # Plot gain against input power with the 1 dB points
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2), sharey=False)
    for axis, corner in zip(axes, CORNERS):
        for folder, label, style in ((RUN / "p1db" / corner, "transistors", "o-"),
                                     (RUN / "model" / corner / "compression", "model", "s--")):
            levels, gains = post.window_gains(folder)
            point = measure.compression_point(levels, gains)
            line, = axis.plot(levels[1:], gains[1:], style, markersize=3, label=label)
            axis.axvline(point, color=line.get_color(), linestyle=":")
            axis.annotate(f"{point:.1f} dBm", (point, gains[0] - 1.0), color=line.get_color(),
                          fontsize=8, xytext=(3, 0 if label == "model" else -12),
                          textcoords="offset points")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("Available RF power (dBm)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("Conversion gain (dB)")
    axes[0].legend(fontsize=8)
    save(figure, "p1db.png")

    # Plot the DAC transfer and its DNL, typical corner, first sample
    levels = np.array(post.read_levels(RUN / "dac" / "tt_sample_1" / "dac.txt"))
    linearity = measure.dac_linearity(levels)
    figure, (transfer_axis, dnl_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    transfer_axis.plot(range(64), 1e3 * levels, marker=".")
    transfer_axis.set_xlabel("Trim code")
    transfer_axis.set_ylabel("V(IFP) - V(IFN) (mV)")
    dnl_axis.bar(range(1, 64), np.diff(levels) / linearity.lsb - 1.0)
    dnl_axis.set_xlabel("Trim code")
    dnl_axis.set_ylabel("DNL (LSB)")
    for axis in (transfer_axis, dnl_axis):
        axis.grid(True, alpha=0.3)
    save(figure, "dac.png")

    # Plot the IF common mode after EN rises
    figure, axis = plt.subplots(figsize=(4.8, 3.2))
    for corner in CORNERS:
        folder = RUN / "enable" / corner
        settings = post.read_values(folder / "enable.txt", ["flo", "ton"])
        time, (common,) = measure.read_wrdata(folder / "enable.dat", 1)
        period = 1.0 / settings["flo"]
        # Average over one LO period to show the settling, not the LO ripple
        steps = max(1, int(round(period / np.median(np.diff(time)))))
        smooth = np.convolve(common, np.ones(steps) / steps, mode="valid")
        axis.plot(1e9 * (time[steps - 1:] - settings["ton"]), smooth, label=corner)
    axis.set_xlabel("Time after EN rises (ns)")
    axis.set_ylabel("IF common mode (V)")
    axis.set_xlim(-20, 400)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "enable.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
