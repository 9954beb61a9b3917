"""Transient record measurements."""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

UNIFORM_TOLERANCE = 1e-6
PERIOD_TOLERANCE = 1e-3
MIN_SAMPLES = 8
# averaging window, in LO periods: how late a record may begin or early end, its widest step
WINDOW_SLACK = 0.01
MAX_GAP = 0.1
EDGE_LOW = 0.1
EDGE_HIGH = 0.9
DAC_CODES = 64


class DacLinearity(NamedTuple):
    lsb: float
    dnl: float
    step_min: float
    range: float


def read_wrdata(path, columns):
    if isinstance(columns, bool) or not isinstance(columns, int) or columns < 1:
        raise ValueError(f"columns must be a positive integer, got {columns!r}")
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError as error:
        raise ValueError(f"{path}: file not found") from error
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from error

    # Parse rows and fix the layout on the first one
    paired = 2 * columns
    single = columns + 1
    rows = []
    width = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if width is None and len(fields) in (paired, single):
            width = len(fields)
        if len(fields) != width:
            raise ValueError(
                f"{path}:{number}: {len(fields)} columns, expected "
                f"{width or f'{paired} or {single}'}"
            )
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: not a number: {line.strip()!r}") from error
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: non-finite value: {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)

    # Split time and vectors
    time = data[:, 0]
    if width == paired:
        for k in range(1, columns):
            if not np.array_equal(data[:, 2 * k], time):
                raise ValueError(f"{path}: time column of vector {k + 1} differs")
        values = [data[:, 2 * k + 1].copy() for k in range(columns)]
    else:
        values = [data[:, k + 1].copy() for k in range(columns)]

    # Check time order
    steps = np.diff(time)
    if np.any(steps <= 0.0):
        row = int(np.flatnonzero(steps <= 0.0)[0]) + 2
        raise ValueError(f"{path}: time not strictly increasing at data row {row}")
    return time.copy(), values


def _record(time, values, least):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError("time and values must be 1-D arrays of equal length")
    if time.size < least:
        raise ValueError(f"{time.size} samples, at least {least} needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("record holds NaN or inf")
    if np.any(np.diff(time) <= 0.0):
        raise ValueError("time not strictly increasing")
    return time, values


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return value


def window(time, values_list, start):
    time = np.asarray(time, dtype=float)
    keep = time >= start
    if np.count_nonzero(keep) < MIN_SAMPLES:
        raise ValueError(f"fewer than {MIN_SAMPLES} samples after t = {start:g} s")
    return time[keep], [np.asarray(values, dtype=float)[keep] for values in values_list]


def _whole_periods(time, frequency):
    # Check uniform sampling and Nyquist
    step = (time[-1] - time[0]) / (time.size - 1)
    spread = np.ptp(np.diff(time)) / step
    if spread > UNIFORM_TOLERANCE:
        raise ValueError(f"samples not uniform (step spread {spread:.3g})")
    if frequency * step >= 0.5:
        raise ValueError(f"{frequency:g} Hz not below Nyquist {0.5 / step:g} Hz")

    # Pick the span nearer a whole number of periods
    # A record can end on the period boundary (both end samples present) or
    # one step before it, so both spans are tried.
    closed = (time[-1] - time[0]) * frequency
    open_ = closed + step * frequency
    closed_error = abs(closed - round(closed))
    open_error = abs(open_ - round(open_))
    use_closed = closed_error <= open_error
    cycles = closed if use_closed else open_
    if round(cycles) < 1 or min(closed_error, open_error) > PERIOD_TOLERANCE:
        raise ValueError(f"record covers {cycles:.6g} periods, not a whole number")
    return use_closed, round(cycles)


def tone_phasor(time, values, frequency):
    # Return the tone as c in Re(c exp(j 2 pi f t)), its phase taken at t = 0
    frequency = _positive("frequency", frequency)
    time, values = _record(time, values, MIN_SAMPLES)
    use_closed, _ = _whole_periods(time, frequency)

    # Correlate with the tone
    product = values * np.exp(-2j * np.pi * frequency * time)
    if use_closed:
        mean = (np.sum(product) - 0.5 * (product[0] + product[-1])) / (time.size - 1)
    else:
        mean = np.mean(product)
    return complex(2.0 * mean)


def tone_amplitude(time, values, frequency):
    return float(abs(tone_phasor(time, values, frequency)))


def largest_line(time, values, frequency, span):
    # Compare the record's own lines, spaced by one over its length, within span of frequency
    frequency = _positive("frequency", frequency)
    span = float(span)
    if not (math.isfinite(span) and span >= 0.0):
        raise ValueError(f"span must be zero or positive, got {span!r}")
    time, values = _record(time, values, MIN_SAMPLES)
    _, cycles = _whole_periods(time, frequency)
    spacing = frequency / cycles
    reach = math.floor(span / spacing + 1e-9)
    lines = [frequency + index * spacing for index in range(-reach, reach + 1)
             if frequency + index * spacing > 0.0]

    # Keep the first of equal lines, the lowest
    amplitudes = [tone_amplitude(time, values, line) for line in lines]
    largest = int(np.argmax(amplitudes))
    return lines[largest], amplitudes[largest]


def crossings(time, values, level, rising):
    # A sample at the level counts as above it
    time, values = _record(time, values, 2)
    above = values >= level
    if rising:
        found = np.flatnonzero(~above[:-1] & above[1:])
    else:
        found = np.flatnonzero(above[:-1] & ~above[1:])
    share = (level - values[found]) / (values[found + 1] - values[found])
    return time[found] + share * (time[found + 1] - time[found])


def period_extremes(time, values, period):
    # Average the per-period minima and maxima over the whole periods from the first sample
    # A period that lacks only the sample on its closing boundary still counts.
    period = _positive("period", period)
    time, values = _record(time, values, MIN_SAMPLES)
    count = math.floor((time[-1] - time[0] + time[-1] - time[-2]) / period + 1e-9)
    if count < 1:
        raise ValueError(f"record of {time[-1] - time[0]:g} s is shorter than "
                         f"a period of {period:g} s")
    index = np.floor((time - time[0]) / period).astype(int)
    lows, highs = [], []
    for number in range(count):
        inside = values[index == number]
        if inside.size < MIN_SAMPLES:
            raise ValueError(f"period {number} holds {inside.size} samples, "
                             f"at least {MIN_SAMPLES} needed")
        lows.append(np.min(inside))
        highs.append(np.max(inside))
    return float(np.mean(lows)), float(np.mean(highs))


def edge_times(time, values, bottom, top):
    # Average the 10 to 90% rise and fall times between the given low and high levels
    time, values = _record(time, values, MIN_SAMPLES)
    if not (math.isfinite(bottom) and math.isfinite(top) and top > bottom):
        raise ValueError(f"levels {bottom!r} to {top!r} span no swing")
    low = bottom + EDGE_LOW * (top - bottom)
    high = bottom + EDGE_HIGH * (top - bottom)
    events = sorted(
        [(moment, "low_up") for moment in crossings(time, values, low, True)]
        + [(moment, "high_up") for moment in crossings(time, values, high, True)]
        + [(moment, "high_down") for moment in crossings(time, values, high, False)]
        + [(moment, "low_down") for moment in crossings(time, values, low, False)]
    )

    # Time each edge from its last crossing of the first level
    # An edge already under way at the first sample has no start, so it is left out.
    rises, falls = [], []
    rise_start = fall_start = None
    for moment, event in events:
        if event == "low_up":
            rise_start = moment
        elif event == "high_down":
            fall_start = moment
        elif event == "high_up" and rise_start is not None:
            rises.append(moment - rise_start)
            rise_start = None
        elif event == "low_down" and fall_start is not None:
            falls.append(moment - fall_start)
            fall_start = None
    if not rises or not falls:
        raise ValueError(f"{len(rises)} rising and {len(falls)} falling edges, "
                         "at least one of each needed")
    return float(np.mean(rises)), float(np.mean(falls))


def conversion_gain_db(time, if_diff, rf_diff, f_if, f_rf):
    if_amplitude = tone_amplitude(time, if_diff, f_if)
    rf_amplitude = tone_amplitude(time, rf_diff, f_rf)
    if if_amplitude == 0.0 or rf_amplitude == 0.0:
        raise ValueError("IF or RF tone amplitude is zero")
    return float(20.0 * math.log10(if_amplitude / rf_amplitude))


def period_average(time, values, period, start, stop, periods):
    period = _positive("period", period)
    time, values = _record(time, values, 2)
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise ValueError(f"periods must be a positive integer, got {periods!r}")
    start, stop = float(start), float(stop)
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise ValueError(f"window {start!r} to {stop!r} s is not a span of time")

    # Hold the window to the deck's whole LO periods
    held = (stop - start) / period
    if abs(held - periods) > PERIOD_TOLERANCE:
        raise ValueError(f"window of {stop - start:g} s holds {held:.6g} LO periods, "
                         f"not the {periods} expected")

    # Check that the record covers the window
    # ngspice saves from the first step at or after the transient's start, up to one maximum
    # step late, so the ends may miss the window by a small share of a period.
    slack = WINDOW_SLACK * period
    if time[0] > start + slack:
        raise ValueError(f"record starts at {time[0]:g} s, after the window's start at {start:g} s")
    if time[-1] < stop - slack:
        raise ValueError(f"record ends at {time[-1]:g} s, before the window's end at {stop:g} s")
    inside = (time > start) & (time < stop)
    gaps = np.diff(np.concatenate(([start], time[inside], [stop])))
    if np.max(gaps) > MAX_GAP * period:
        raise ValueError(f"record has a gap of {np.max(gaps):g} s in the window, "
                         f"over {MAX_GAP:g} of a period")

    # Integrate over the window, the ends interpolated or held
    span = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(span, time, values)
    area = np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(span))
    return float(area / (stop - start))


def dac_linearity(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size != DAC_CODES:
        raise ValueError(f"{levels.size} levels, expected {DAC_CODES}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("levels hold NaN or inf")

    # Keep the sign of the LSB so that a reversed DAC fails its limits
    lsb = (levels[-1] - levels[0]) / (DAC_CODES - 1)
    if lsb == 0.0:
        raise ValueError("levels span zero volts")
    steps = np.diff(levels) / lsb
    middle = levels[DAC_CODES // 2]
    return DacLinearity(
        lsb=float(lsb),
        dnl=float(np.max(np.abs(steps - 1.0))),
        step_min=float(np.min(steps)),
        range=float(min(middle - levels[0], levels[-1] - middle)),
    )


def compression_point(levels_dbm, gains_db, compression_db=1.0):
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape or levels.size < 3:
        raise ValueError("need at least three levels, each with a gain")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise ValueError("levels or gains hold NaN or inf")
    if np.any(np.diff(levels) <= 0.0):
        raise ValueError("levels must rise strictly, the small-signal level first")
    compression_db = _positive("compression", compression_db)

    # Find the first level past the compression, measured from the first gain
    drop = gains[0] - gains
    past = np.flatnonzero(drop >= compression_db)
    if past.size == 0:
        raise ValueError(f"gain never falls {compression_db:g} dB below the first level's")
    upper = int(past[0])
    if upper == 1:
        raise ValueError("already compressed at the second level, so the first is no reference")

    # Interpolate the input level between the two bracketing points
    lower = upper - 1
    share = (compression_db - drop[lower]) / (drop[upper] - drop[lower])
    return float(levels[lower] + share * (levels[upper] - levels[lower]))
