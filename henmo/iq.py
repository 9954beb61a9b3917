"""I/Q pair bench figures."""

import cmath
import math
import os
import sys
from pathlib import Path

import numpy as np

from henmo import measure, post

# rising crossings that a divider output must make in its window
MIN_CROSSINGS = 8
# The LO fundamental at the quad gates is about 4/pi of 0.30 to 0.38 V. The window is kept
# wide because it only has to fail a missing LO or one far off its level.
GATE_LO_MIN = 0.2
GATE_LO_MAX = 0.7
# enable timing
EDGE_MIDDLE = 0.5e-9
SETTLE_TOLERANCE = 1e-3
FINAL_SPAN = 50e-9
PERIOD_TOLERANCE = 0.05
# A line below this share of its record's peak is taken as numerical residue. A channel with
# an offset and an LO line but no tone still correlates to about 1e-18 V, never to zero.
RESIDUE = 1e-9


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def image_rejection_db(in_phase, quadrature, rf_above):
    # Take the lines of z = I + jQ at +f and -f from the channels' phasors at f
    # The wanted line sits at flo - frf, so at -f when the RF is above the LO.
    positive = 0.5 * (in_phase + 1j * quadrature)
    negative = 0.5 * (in_phase.conjugate() + 1j * quadrature.conjugate())
    wanted, image = (negative, positive) if rf_above else (positive, negative)
    if abs(wanted) == 0.0 or abs(image) == 0.0:
        raise ValueError(f"wanted line {abs(wanted):g} and image {abs(image):g} "
                         "give no finite ratio")
    return 20.0 * math.log10(abs(wanted) / abs(image))


def line(time, values, frequency, name):
    amplitude = measure.tone_amplitude(time, values, frequency)
    if amplitude <= RESIDUE * np.max(np.abs(values)):
        raise ValueError(f"no line at {frequency:g} Hz at the {name}")
    return amplitude


def quadrature_error_deg(in_phase, quadrature, rf_above):
    # Q leads I by 90 degrees at the IF with the RF above the LO, and lags it below
    lead = math.degrees(cmath.phase(quadrature / in_phase))
    if not rf_above:
        lead = -lead
    return wrap_degrees(lead - 90.0)


def gain(folder):
    settings = post.read_values(folder / "iq_gain.txt", ["frf", "flo", "prf", "start"])
    time, columns = measure.read_wrdata(folder / "iq_gain.dat", 3)
    time, (out_i, out_q, rf) = measure.window(time, columns, settings["start"])
    frf, flo = settings["frf"], settings["flo"]
    post.check_stimulus(time, rf, frf, post.rf_expected(settings["prf"]),
                        "RF at the pairs' gates")
    f_if = abs(frf - flo)
    if not f_if > 0.0:
        raise ValueError("RF and LO are at one frequency")

    # Take each channel's gain, then the pair's balance from the phasors
    line(time, out_i, f_if, "I IF")
    line(time, out_q, f_if, "Q IF")
    gain_i = measure.conversion_gain_db(time, out_i, rf, f_if, frf)
    gain_q = measure.conversion_gain_db(time, out_q, rf, f_if, frf)
    phasor_i = measure.tone_phasor(time, out_i, f_if)
    phasor_q = measure.tone_phasor(time, out_q, f_if)
    rf_above = frf > flo
    error = quadrature_error_deg(phasor_i, phasor_q, rf_above)
    match = 20.0 * math.log10(abs(phasor_q) / abs(phasor_i))
    return {
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "image_rejection_db": image_rejection_db(phasor_i, phasor_q, rf_above),
        "quadrature_error_deg": abs(error),
        "quadrature_signed_deg": error,
        "gain_match_db": abs(match),
        "gain_match_signed_db": match,
    }


def mean_period(moments):
    return float((moments[-1] - moments[0]) / (moments.size - 1))


def lo_quadrature_deg(time, gate_i, gate_q, period):
    # Find each channel's rising mid-level crossings
    rising = []
    for name, values in (("I", gate_i), ("Q", gate_q)):
        bottom, top = measure.period_extremes(time, values, period)
        moments = measure.crossings(time, values, 0.5 * (bottom + top), True)
        if moments.size < MIN_CROSSINGS:
            raise ValueError(f"{name} LO at the quad gates has {moments.size} rising crossings, "
                             f"{MIN_CROSSINGS} needed")
        rising.append(moments)
    rising_i, rising_q = rising

    # Delay each I crossing to the first Q crossing after it
    lo_period = mean_period(rising_i)
    after = np.searchsorted(rising_q, rising_i, side="right")
    paired = after < rising_q.size
    delays = rising_q[after[paired]] - rising_i[paired]
    if delays.size < MIN_CROSSINGS - 1:
        raise ValueError(f"only {delays.size} Q crossings follow the I ones")

    # Average on the circle, because a swapped pair sits at the wrap near 180 degrees
    mean = np.mean(np.exp(2j * np.pi * delays / lo_period))
    return wrap_degrees(math.degrees(cmath.phase(mean)) - 90.0)


def divider(folder):
    settings = post.read_values(folder / "iq_div.txt", ["flo2", "start"])
    time, columns = measure.read_wrdata(folder / "iq_div.dat", 3)
    time, (master, gate_i, gate_q) = measure.window(time, columns, settings["start"])
    flo2 = measure._positive("flo2", settings["flo2"])

    # Measure the master's frequency from its rising zero crossings
    rising = measure.crossings(time, master, 0.0, True)
    if rising.size < MIN_CROSSINGS:
        raise ValueError(f"the divider does not divide: {rising.size} rising crossings of "
                         f"the master, {MIN_CROSSINGS} needed")
    period = mean_period(rising)
    bottom, top = measure.period_extremes(time, master, period)
    print(f"master: {1e-9 / period:.4g} GHz, {1e3 * (top - bottom) / 2:.4g} mV peak",
          file=sys.stderr)

    # Take the LO at each channel's quad gates over the master's periods
    amplitudes = []
    for values in (gate_i, gate_q):
        low, high = measure.period_extremes(time, values, period)
        amplitudes.append((high - low) / 2)

    error = lo_quadrature_deg(time, gate_i, gate_q, period)
    return {
        "div_ratio": flo2 * period,
        "div_swing_mv": 1e3 * (top - bottom) / 2,
        "lo_amp_min_mv": 1e3 * min(amplitudes),
        "lo_quadrature_deg": error,
        "lo_quadrature_error_deg": abs(error),
    }


def swing(folder):
    settings = post.read_values(folder / "iq_lo.txt", ["flo", "start"])
    time, columns = measure.read_wrdata(folder / "iq_lo.dat", 2)
    time, channels = measure.window(time, columns, settings["start"])
    period = 1.0 / measure._positive("flo", settings["flo"])

    # Measure each channel's swing, and its edges between its mean per-period extremes
    amplitudes, edges = [], []
    for name, values in zip("IQ", channels):
        bottom, top = measure.period_extremes(time, values, period)
        rise, fall = measure.edge_times(time, values, bottom, top)
        print(f"{name} LO at the quad gates: {1e3 * (top - bottom) / 2:.4g} mV peak, "
              f"rise {1e12 * rise:.4g} ps, fall {1e12 * fall:.4g} ps", file=sys.stderr)
        amplitudes.append((top - bottom) / 2)
        edges.extend([rise, fall])
    return {
        "lo_amp_min_mv": 1e3 * min(amplitudes),
        "lo_amp_max_mv": 1e3 * max(amplitudes),
        "lo_edge_ps": 1e12 * max(edges),
    }


def check_gate_lo(time, values, frequency, name):
    amplitude = measure.tone_amplitude(time, values, frequency)
    print(f"{name}: {1e3 * amplitude:.4g} mV at {frequency / 1e9:g} GHz", file=sys.stderr)
    if not GATE_LO_MIN <= amplitude <= GATE_LO_MAX:
        raise ValueError(f"{name} is {1e3 * amplitude:.4g} mV at {frequency:g} Hz, outside "
                         f"{1e3 * GATE_LO_MIN:g} to {1e3 * GATE_LO_MAX:g} mV")
    largest, size = measure.largest_line(time, values, frequency, post.NEAR_HZ)
    if not math.isclose(largest, frequency, rel_tol=1e-9):
        raise ValueError(f"{name}: the line at {largest:g} Hz ({1e3 * size:.4g} mV) is larger than "
                         f"the LO at {frequency:g} Hz")
    return amplitude


def feedthrough(folder):
    settings = post.read_values(folder / "iq_feedthrough.txt", ["flo", "vlo2", "start"])
    time, columns = measure.read_wrdata(folder / "iq_feedthrough.dat", 5)
    time, (out_i, out_q, gate_i, gate_q, lo2) = measure.window(time, columns, settings["start"])
    flo = measure._positive("flo", settings["flo"])

    # Check the drives, then take each IF line over its own drive
    lo2_drive = post.check_stimulus(time, lo2, 2.0 * flo, post.LO_SHARE * settings["vlo2"],
                                    "LO2 at the pins")
    figures = {}
    for name, output, gate in (("i", out_i, gate_i), ("q", out_q, gate_q)):
        drive = check_gate_lo(time, gate, flo, f"{name.upper()} LO at the quad gates")
        for key, frequency, reference in (("lo", flo, drive), ("lo2", 2.0 * flo, lo2_drive)):
            leak = line(time, output, frequency, f"{name.upper()} IF")
            figures[f"{key}_if_{name}_db"] = 20.0 * math.log10(leak / reference)
    figures["lo_if_db"] = max(figures["lo_if_i_db"], figures["lo_if_q_db"])
    figures["lo2_if_db"] = max(figures["lo2_if_i_db"], figures["lo2_if_q_db"])
    return figures


def divide_time(time, master, start, period):
    # Find the first rising zero crossing after which every period to the end is within tolerance
    time, (master,) = measure.window(time, [master], start)
    rising = measure.crossings(time, master, 0.0, True)
    periods = np.diff(rising)
    bad = np.flatnonzero(np.abs(periods - period) > PERIOD_TOLERANCE * period)
    first = int(bad[-1]) + 1 if bad.size else 0
    if rising.size - first < MIN_CROSSINGS:
        raise ValueError(f"the divider does not divide: {rising.size - first} rising crossings "
                         f"of the master at its period at the end, {MIN_CROSSINGS} needed")
    if time[-1] - rising[-1] > (1.0 + PERIOD_TOLERANCE) * period:
        raise ValueError(f"the divider stops at {rising[-1]:g} s, before the record ends")
    return float(rising[first] - start)


def enable(folder):
    settings = post.read_values(folder / "iq_enable.txt", ["flo", "ton"])
    time, (master,) = measure.read_wrdata(folder / "iq_enable.dat", 1)
    period = 1.0 / measure._positive("flo", settings["flo"])
    start = settings["ton"] + EDGE_MIDDLE

    # The master runs at flo2 / 2, which is the record's flo
    divide = divide_time(time, master, start, period)
    print(f"dividing {1e9 * divide:.4g} ns after EN", file=sys.stderr)
    return {"divide_ns": 1e9 * divide}


def settle(folder):
    settings = post.read_values(folder / "iq_settle.txt", ["flo", "ton"])
    time, (common_i, common_q, master) = measure.read_wrdata(folder / "iq_settle.dat", 3)
    period = 1.0 / measure._positive("flo", settings["flo"])
    start = settings["ton"] + EDGE_MIDDLE

    # Average each IF common mode over one LO period, then take the last time outside 1 mV
    settle_i, _ = post.settling_time(time, common_i, start, period, SETTLE_TOLERANCE, FINAL_SPAN)
    settle_q, _ = post.settling_time(time, common_q, start, period, SETTLE_TOLERANCE, FINAL_SPAN)
    divide = divide_time(time, master, start, period)
    print(f"settled I {1e9 * settle_i:.4g} ns, Q {1e9 * settle_q:.4g} ns, dividing "
          f"{1e9 * divide:.4g} ns after EN", file=sys.stderr)
    return {
        "settle_i_ns": 1e9 * settle_i,
        "settle_q_ns": 1e9 * settle_q,
        "settle_ns": 1e9 * max(settle_i, settle_q),
        "divide_ns": 1e9 * divide,
        "start_ns": 1e9 * max(settle_i, settle_q, divide),
    }


BENCHES = {"iq_gain": gain, "iq_div": divider, "iq_swing": swing,
           "iq_feedthrough": feedthrough, "iq_enable": enable, "iq_settle": settle}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m henmo.iq {'|'.join(BENCHES)}", file=sys.stderr)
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
