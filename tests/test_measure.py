"""Measurement function tests."""

import math

import numpy as np
import pytest

from henmo import measure
from henmo.measure import (
    conversion_gain_db,
    crossings,
    dac_linearity,
    edge_times,
    largest_line,
    period_average,
    period_extremes,
    read_wrdata,
    tone_amplitude,
    tone_phasor,
    window,
)

FREQUENCY = 1e6
LSB = 1.6e-3


def sine_record(amplitude, periods=10, points=40, frequency=FREQUENCY):
    time = np.linspace(0.0, periods / frequency, periods * points + 1)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + 0.3)


def write(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    return path


# read_wrdata

def test_wrdata_reads_paired_layout(tmp_path):
    path = write(tmp_path, " 0 1.0 0 -1.0\n 1e-9 2.0 1e-9 -2.0\n 2e-9 3.0 2e-9 -3.0\n")
    time, values = read_wrdata(path, 2)
    assert time.tolist() == [0.0, 1e-9, 2e-9]
    assert values[0].tolist() == [1.0, 2.0, 3.0]
    assert values[1].tolist() == [-1.0, -2.0, -3.0]


def test_wrdata_reads_single_scale_layout(tmp_path):
    path = write(tmp_path, "0 1.0 -1.0\n1e-9 2.0 -2.0\n\n2e-9 3.0 -3.0\n")
    time, values = read_wrdata(path, 2)
    assert time.tolist() == [0.0, 1e-9, 2e-9]
    assert values[1].tolist() == [-1.0, -2.0, -3.0]


def test_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        read_wrdata(tmp_path / "absent.txt", 1)


def test_wrdata_rejects_empty_file(tmp_path):
    with pytest.raises(ValueError, match="no data"):
        read_wrdata(write(tmp_path, "\n  \n"), 1)


def test_wrdata_rejects_text_line(tmp_path):
    with pytest.raises(ValueError, match="not a number"):
        read_wrdata(write(tmp_path, "0 1.0\n1e-9 oops\n"), 1)


def test_wrdata_rejects_header_line(tmp_path):
    with pytest.raises(ValueError, match="not a number"):
        read_wrdata(write(tmp_path, "time v(ifp)\n0 1.0\n1e-9 2.0\n"), 1)


def test_wrdata_rejects_wrong_column_count(tmp_path):
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(write(tmp_path, "0 1.0 2.0\n1e-9 2.0\n"), 2)
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(write(tmp_path, "0 1.0 0 2.0 7\n"), 2)


def test_wrdata_rejects_nan(tmp_path):
    with pytest.raises(ValueError, match="non-finite"):
        read_wrdata(write(tmp_path, "0 1.0\n1e-9 nan\n"), 1)


def test_wrdata_rejects_time_going_backwards(tmp_path):
    with pytest.raises(ValueError, match="increasing"):
        read_wrdata(write(tmp_path, "0 1.0\n2e-9 2.0\n1e-9 3.0\n"), 1)


def test_wrdata_rejects_unequal_time_columns(tmp_path):
    with pytest.raises(ValueError, match="differs"):
        read_wrdata(write(tmp_path, "0 1.0 0 1.0\n1e-9 2.0 2e-9 2.0\n"), 2)


# window

def test_window_drops_settling():
    time = np.arange(20.0)
    kept, (values,) = window(time, [time * 2], 10.0)
    assert kept[0] == 10.0 and values[0] == 20.0 and kept.size == 10


def test_window_rejects_short_remainder():
    with pytest.raises(ValueError):
        window(np.arange(20.0), [np.zeros(20)], 13.0)


# tone_amplitude

def test_tone_amplitude_is_exact():
    time, values = sine_record(0.37)
    assert tone_amplitude(time, values, FREQUENCY) == pytest.approx(0.37, rel=1e-6)


def test_tone_amplitude_without_closing_sample():
    time, values = sine_record(0.37)
    assert tone_amplitude(time[:-1], values[:-1], FREQUENCY) == pytest.approx(0.37, rel=1e-6)


def test_tone_amplitude_ignores_other_bin():
    time, values = sine_record(0.37)
    values = values + 0.5 * np.cos(2 * np.pi * 3 * FREQUENCY * time)
    assert tone_amplitude(time, values, FREQUENCY) == pytest.approx(0.37, rel=1e-6)
    assert tone_amplitude(time, values, 3 * FREQUENCY) == pytest.approx(0.5, rel=1e-6)


def test_tone_amplitude_scales_with_signal():
    time, values = sine_record(0.37)
    ratio = tone_amplitude(time, 2 * values, FREQUENCY) / tone_amplitude(time, values, FREQUENCY)
    assert ratio == pytest.approx(2.0, rel=1e-9)


def test_tone_amplitude_rejects_partial_period():
    time, values = sine_record(0.37)
    with pytest.raises(ValueError, match="whole"):
        tone_amplitude(time[:-15], values[:-15], FREQUENCY)


def test_tone_amplitude_rejects_non_uniform_sampling():
    time, values = sine_record(0.37)
    time = time.copy()
    time[100] += 0.3 * (time[101] - time[100])
    with pytest.raises(ValueError, match="uniform"):
        tone_amplitude(time, values, FREQUENCY)


def test_tone_amplitude_rejects_above_nyquist():
    time, values = sine_record(0.37, points=4)
    with pytest.raises(ValueError, match="Nyquist"):
        tone_amplitude(time, values, 3 * FREQUENCY)


def test_tone_amplitude_rejects_nan():
    time, values = sine_record(0.37)
    values[7] = math.nan
    with pytest.raises(ValueError):
        tone_amplitude(time, values, FREQUENCY)


def test_tone_amplitude_rejects_short_record():
    with pytest.raises(ValueError):
        tone_amplitude(np.arange(5.0), np.zeros(5), 0.25)


# tone_phasor

def test_tone_phasor_of_cosine():
    time = np.linspace(0.0, 10 / FREQUENCY, 401)
    values = 0.37 * np.cos(2 * np.pi * FREQUENCY * time + 0.3)
    phasor = tone_phasor(time, values, FREQUENCY)
    assert abs(phasor - 0.37 * np.exp(0.3j)) < 1e-9


def test_tone_phasor_of_sine_lags_90_degrees():
    time, values = sine_record(0.37)
    phasor = tone_phasor(time[:-1], values[:-1], FREQUENCY)
    assert abs(phasor - 0.37 * np.exp(1j * (0.3 - np.pi / 2))) < 1e-9


def test_tone_phasor_follows_delay():
    time, values = sine_record(0.37)
    delayed = 0.37 * np.sin(2 * np.pi * FREQUENCY * (time - 0.25 / FREQUENCY) + 0.3)
    ratio = tone_phasor(time, delayed, FREQUENCY) / tone_phasor(time, values, FREQUENCY)
    assert abs(ratio - (-1j)) < 1e-9


def test_tone_phasor_rejects_partial_period():
    time, values = sine_record(0.37)
    with pytest.raises(ValueError, match="whole"):
        tone_phasor(time[:-15], values[:-15], FREQUENCY)


# largest_line

def lines_record(*lines, periods=10):
    # Lines of (multiple of the record's spacing, amplitude) about ten periods of FREQUENCY
    time = np.linspace(0.0, periods / FREQUENCY, periods * 40 + 1)
    values = np.full(time.shape, 0.2)
    for multiple, amplitude in lines:
        values += amplitude * np.cos(2 * np.pi * multiple * FREQUENCY / periods * time + 0.5)
    return time, values


def test_largest_line_is_tone_above_smaller_neighbours():
    time, values = lines_record((10, 0.37), (9, 0.2), (12, 0.3))
    line, amplitude = largest_line(time, values, FREQUENCY, 0.3 * FREQUENCY)
    assert line == pytest.approx(FREQUENCY, rel=1e-9)
    assert amplitude == pytest.approx(0.37, rel=1e-6)


@pytest.mark.parametrize("multiple", [8, 12])
def test_largest_line_finds_larger_neighbour_either_side(multiple):
    time, values = lines_record((10, 0.37), (multiple, 0.5), (20 - multiple, 0.4))
    line, amplitude = largest_line(time, values, FREQUENCY, 0.2 * FREQUENCY)
    assert line == pytest.approx(multiple * FREQUENCY / 10, rel=1e-9)
    assert amplitude == pytest.approx(0.5, rel=1e-6)


def test_largest_line_keeps_to_span():
    time, values = lines_record((10, 0.37), (13, 0.5))
    line, _ = largest_line(time, values, FREQUENCY, 0.2 * FREQUENCY)
    assert line == pytest.approx(FREQUENCY, rel=1e-9)
    line, _ = largest_line(time, values, FREQUENCY, 0.3 * FREQUENCY)
    assert line == pytest.approx(1.3 * FREQUENCY, rel=1e-9)


def test_largest_line_without_closing_sample():
    time, values = lines_record((10, 0.37), (11, 0.5))
    line, amplitude = largest_line(time[:-1], values[:-1], FREQUENCY, 0.1 * FREQUENCY)
    assert line == pytest.approx(1.1 * FREQUENCY, rel=1e-9)
    assert amplitude == pytest.approx(0.5, rel=1e-6)


def test_largest_line_rejects_partial_period():
    time, values = lines_record((10, 0.37))
    with pytest.raises(ValueError, match="whole"):
        largest_line(time[:-15], values[:-15], FREQUENCY, 0.2 * FREQUENCY)


@pytest.mark.parametrize("span", [-1.0, math.nan])
def test_largest_line_rejects_bad_span(span):
    time, values = lines_record((10, 0.37))
    with pytest.raises(ValueError, match="span"):
        largest_line(time, values, FREQUENCY, span)


def test_largest_line_rejects_nan():
    time, values = lines_record((10, 0.37))
    values[7] = math.nan
    with pytest.raises(ValueError):
        largest_line(time, values, FREQUENCY, 0.2 * FREQUENCY)


# crossings

def test_crossings_of_sine():
    time, values = sine_record(0.37)
    rising = crossings(time, values, 0.0, True)
    falling = crossings(time, values, 0.0, False)
    shift = 0.3 / (2 * np.pi)
    assert rising == pytest.approx((np.arange(1, 11) - shift) / FREQUENCY, abs=1e-4 / FREQUENCY)
    assert falling == pytest.approx((np.arange(10) + 0.5 - shift) / FREQUENCY,
                                    abs=1e-4 / FREQUENCY)


def test_crossings_interpolate_level():
    time = np.arange(6.0)
    values = np.array([0.0, 2.0, 4.0, 4.0, 1.0, 0.0])
    assert crossings(time, values, 3.0, True).tolist() == [1.5]
    assert crossings(time, values, 3.0, False) == pytest.approx([3 + 1 / 3])


def test_crossings_count_sample_at_level_once():
    time = np.arange(4.0)
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(time, values, 1.0, True).tolist() == [1.0]
    assert crossings(time, values, 1.0, False).tolist() == [2.0]


def test_crossings_none_on_flat_record():
    assert crossings(np.arange(10.0), np.zeros(10), 0.0, True).size == 0


def test_crossings_reject_garbled_record():
    with pytest.raises(ValueError):
        crossings(np.arange(10.0), np.zeros(9), 0.0, True)


# period_extremes

def square_periods(amplitudes, points=40):
    # Hold one level a period, positive in its first half
    values = np.concatenate([amplitude * np.where(np.arange(points) < points / 2, 1.0, -1.0)
                             for amplitude in amplitudes])
    time = np.arange(values.size) / (points * FREQUENCY)
    return time, values


def test_period_extremes_average_each_period():
    time, values = square_periods([1.0, 3.0, 1.0, 3.0])
    assert period_extremes(time, values + 0.5, 1 / FREQUENCY) == pytest.approx((-1.5, 2.5))


def test_period_extremes_ignore_partial_period():
    time, values = square_periods([1.0, 3.0, 10.0])
    keep = time < 2.5 / FREQUENCY
    assert period_extremes(time[keep], values[keep], 1 / FREQUENCY) == pytest.approx((-2.0, 2.0))


def test_period_extremes_reject_short_record():
    time, values = square_periods([1.0])
    with pytest.raises(ValueError, match="shorter"):
        period_extremes(time[:30], values[:30], 1 / FREQUENCY)


def test_period_extremes_reject_sparse_period():
    time, values = square_periods([1.0, 1.0], points=6)
    with pytest.raises(ValueError, match="samples"):
        period_extremes(time, values, 1 / FREQUENCY)


# edge_times

def trapezoid_record(rise, fall, periods=10, step=1e-9):
    # Swing from -1 to 1, rising from the start of each period
    time = np.arange(round(periods / FREQUENCY / step) + 1) * step
    phase = (time * FREQUENCY) % 1.0
    values = np.interp(phase, [0.0, rise * FREQUENCY, 0.5, 0.5 + fall * FREQUENCY, 1.0],
                       [-1.0, 1.0, 1.0, -1.0, -1.0])
    return time, values


@pytest.mark.parametrize("rise, fall", [(30e-9, 50e-9), (50e-9, 30e-9)])
def test_edge_times_are_80_percent_of_linear_edges(rise, fall):
    time, values = trapezoid_record(rise, fall)
    assert edge_times(time, values, -1.0, 1.0) == pytest.approx((0.8 * rise, 0.8 * fall),
                                                                  abs=1e-12)


def test_edge_times_follow_levels():
    time, values = trapezoid_record(30e-9, 30e-9)
    rise, fall = edge_times(time, values, -1.0, 0.0)
    assert rise == pytest.approx(0.4 * 30e-9, abs=1e-12)
    assert fall == pytest.approx(0.4 * 30e-9, abs=1e-12)


def test_edge_times_skip_edge_under_way_at_start():
    time, values = trapezoid_record(30e-9, 50e-9)
    late = time >= 15e-9
    assert edge_times(time[late], values[late], -1.0, 1.0) == pytest.approx((24e-9, 40e-9),
                                                                            abs=1e-12)


def test_edge_times_reject_record_without_edges():
    time, values = trapezoid_record(30e-9, 30e-9)
    with pytest.raises(ValueError, match="edges"):
        edge_times(time, 0.1 * values, -1.0, 1.0)


@pytest.mark.parametrize("bottom, top", [(1.0, -1.0), (0.5, 0.5), (math.nan, 1.0)])
def test_edge_times_reject_levels_without_swing(bottom, top):
    time, values = trapezoid_record(30e-9, 30e-9)
    with pytest.raises(ValueError, match="no swing"):
        edge_times(time, values, bottom, top)


# conversion_gain_db

def test_conversion_gain_sign_follows_arguments():
    time = np.linspace(0.0, 10e-6, 4001)
    rf_diff = 0.1 * np.sin(2 * np.pi * 5e6 * time)
    if_diff = 0.2 * np.sin(2 * np.pi * 1e6 * time)
    assert conversion_gain_db(time, if_diff, rf_diff, 1e6, 5e6) == pytest.approx(6.0206, abs=1e-3)
    assert conversion_gain_db(time, rf_diff, if_diff, 5e6, 1e6) == pytest.approx(-6.0206, abs=1e-3)


def test_conversion_gain_rejects_missing_tone():
    time = np.linspace(0.0, 10e-6, 4001)
    rf_diff = 0.1 * np.sin(2 * np.pi * 5e6 * time)
    with pytest.raises(ValueError, match="zero"):
        conversion_gain_db(time, np.zeros_like(time), rf_diff, 1e6, 5e6)


# period_average

LO = 2.4e9
SETTLE = 8e-9
STOP = 13e-9
OFFSET = 0.4e-3


def offset_record(offset=OFFSET, begin=SETTLE, end=STOP, step=2e-12):
    # Settled offset under a decaying start-up step and LO ripple with its second harmonic
    time = np.arange(round(begin / step), round(end / step) + 1) * step
    values = (offset + 3e-3 * np.exp(-time / 0.5e-9) + 5e-3 * np.sin(2 * np.pi * LO * time + 0.4)
              + 2e-3 * np.cos(4 * np.pi * LO * time))
    return time, values


def window_average(time, values, period=1 / LO, start=SETTLE, stop=STOP, periods=12):
    return period_average(time, values, period, start, stop, periods)


@pytest.mark.parametrize("offset", [OFFSET, -OFFSET])
def test_period_average_of_settled_window(offset):
    assert window_average(*offset_record(offset)) == pytest.approx(offset, abs=1e-9)


def test_period_average_ignores_record_before_window():
    assert window_average(*offset_record(begin=0.0)) == pytest.approx(OFFSET, abs=1e-9)


def test_period_average_accepts_start_one_step_late():
    # ngspice saves from its first step at or after the start, here 1.7 ps late
    time, values = offset_record()
    time[0] += 1.7e-12
    assert window_average(time, values) == pytest.approx(OFFSET, abs=2e-6)


def test_period_average_accepts_non_uniform_sampling():
    time = np.unique(np.concatenate((np.linspace(0.0, 2.0, 51), np.linspace(0.3, 0.9, 37))))
    assert period_average(time, time, 0.8, 0.4, 2.0, 2) == pytest.approx(1.2, abs=1e-12)


def test_period_average_rejects_short_record():
    time, values = offset_record(end=8.9e-9)
    with pytest.raises(ValueError, match="ends at"):
        window_average(time, values)


def test_period_average_rejects_late_record():
    time, values = offset_record(begin=9e-9)
    with pytest.raises(ValueError, match="starts at"):
        window_average(time, values)


@pytest.mark.parametrize("period, stop", [(1 / 2.0e9, STOP), (1 / LO, 12.5e-9)],
                         ids=["slower LO", "shorter window"])
def test_period_average_rejects_too_few_periods(period, stop):
    with pytest.raises(ValueError, match="LO periods"):
        window_average(*offset_record(), period=period, stop=stop)


def test_period_average_rejects_sparse_record():
    with pytest.raises(ValueError, match="gap"):
        window_average(*offset_record(step=0.125e-9))


@pytest.mark.parametrize("change", [
    lambda time, values: (time, np.where(time > 10e-9, math.nan, values)),
    lambda time, values: (time[::-1], values),
    lambda time, values: (time[:1], values[:1]),
    lambda time, values: (time, values[:-1]),
], ids=["nan", "reversed", "one sample", "unequal lengths"])
def test_period_average_rejects_garbled_record(change):
    with pytest.raises(ValueError):
        window_average(*change(*offset_record()))


@pytest.mark.parametrize("window", [
    {"periods": 12.0}, {"periods": 0}, {"stop": SETTLE}, {"start": math.nan}, {"period": -1 / LO},
], ids=["float periods", "no periods", "empty window", "nan start", "negative period"])
def test_period_average_rejects_garbled_window(window):
    with pytest.raises(ValueError):
        window_average(*offset_record(), **window)


# dac_linearity

def dac_levels(steps):
    return np.concatenate(([0.2], 0.2 + np.cumsum(steps) * LSB))


def test_dac_linearity_of_ideal_dac():
    result = dac_linearity(dac_levels(np.ones(63)))
    assert result.lsb == pytest.approx(LSB, rel=1e-12)
    assert result.dnl == pytest.approx(0.0, abs=1e-9)
    assert result.step_min == pytest.approx(1.0, rel=1e-9)
    assert result.range == pytest.approx(31 * LSB, rel=1e-9)


@pytest.mark.parametrize("position", [0, 1, 61, 62])
def test_dac_linearity_finds_wide_step_anywhere(position):
    steps = np.full(63, 61.4 / 62)
    steps[position] = 1.6
    result = dac_linearity(dac_levels(steps))
    assert result.lsb == pytest.approx(LSB, rel=1e-12)
    assert result.dnl == pytest.approx(0.6, rel=1e-9)


def test_dac_linearity_flags_non_monotonic_step():
    steps = np.full(63, 63.2 / 62)
    steps[40] = -0.2
    result = dac_linearity(dac_levels(steps))
    assert result.step_min == pytest.approx(-0.2, rel=1e-9)
    assert result.dnl == pytest.approx(1.2, rel=1e-9)


def test_dac_linearity_keeps_reversed_sign():
    result = dac_linearity(dac_levels(np.ones(63))[::-1])
    assert result.lsb == pytest.approx(-LSB, rel=1e-12)
    assert result.range < 0.0


@pytest.mark.parametrize("count", [63, 65])
def test_dac_linearity_rejects_wrong_count(count):
    with pytest.raises(ValueError, match="levels"):
        dac_linearity(np.arange(count) * LSB)


def test_dac_linearity_rejects_nan():
    levels = dac_levels(np.ones(63))
    levels[5] = math.nan
    with pytest.raises(ValueError):
        dac_linearity(levels)


def test_dac_linearity_rejects_zero_span():
    with pytest.raises(ValueError, match="zero"):
        dac_linearity(np.full(64, 0.3))


# Compression point

def tanh_gains(levels_dbm, limit_dbm):
    # Fundamental gain of a tanh stage, by a coherent FFT of one period
    phase = np.linspace(0.0, 2.0 * np.pi, 4096, endpoint=False)
    gains = []
    for level in levels_dbm:
        amplitude = 10.0 ** ((level - limit_dbm) / 20.0)
        output = np.tanh(amplitude * np.sin(phase))
        fundamental = 2.0 * abs(np.mean(output * np.exp(-1j * phase)))
        gains.append(20.0 * np.log10(fundamental / amplitude))
    return gains


def test_compression_point_of_tanh():
    # the fundamental of tanh(x sin) falls 1 dB at a peak x of 0.7127
    levels = np.arange(-40.0, 0.5, 0.5)
    point = measure.compression_point(levels, tanh_gains(levels, -10.0))
    assert point == pytest.approx(-10.0 + 20.0 * np.log10(0.7127), abs=0.02)


def test_compression_point_moves_with_limit():
    levels = np.arange(-40.0, 0.5, 0.5)
    low = measure.compression_point(levels, tanh_gains(levels, -14.0))
    high = measure.compression_point(levels, tanh_gains(levels, -8.0))
    assert high - low == pytest.approx(6.0, abs=0.02)


def test_compression_point_interpolates_straight_line():
    levels = [-40.0, -20.0, -10.0, -5.0]
    gains = [10.0, 10.0, 9.5, 8.5]
    assert measure.compression_point(levels, gains) == pytest.approx(-7.5)


def test_compression_point_is_from_the_first_gain():
    levels = [-40.0, -20.0, -10.0, -5.0]
    assert measure.compression_point(levels, [11.0, 10.5, 10.0, 9.0]) == pytest.approx(-10.0)


def test_compression_point_rejects_no_compression():
    with pytest.raises(ValueError, match="never falls"):
        measure.compression_point([-40.0, -20.0, -10.0], [10.0, 9.8, 9.5])


def test_compression_point_rejects_expansion_only():
    with pytest.raises(ValueError, match="never falls"):
        measure.compression_point([-40.0, -20.0, -10.0], [10.0, 10.5, 11.0])


def test_compression_point_rejects_compressed_reference():
    with pytest.raises(ValueError, match="no reference"):
        measure.compression_point([-40.0, -20.0, -10.0], [10.0, 8.0, 6.0])


@pytest.mark.parametrize("levels, gains", [
    ([-40.0, -10.0, -20.0], [10.0, 9.0, 8.0]),
    ([-40.0, -20.0], [10.0, 8.0]),
    ([-40.0, -20.0, -10.0], [10.0, float("nan"), 8.0]),
    ([-40.0, -20.0, -10.0], [10.0, 9.0]),
])
def test_compression_point_rejects_garbled_curve(levels, gains):
    with pytest.raises(ValueError):
        measure.compression_point(levels, gains)
