"""I/Q pair post-processing tests."""

import math

import numpy as np
import pytest

from henmo import iq

STEP = 2.5e-12
FLO = 2.4e9
FLO2 = 4.8e9
FRF = 2.42e9
FRF_BELOW = 2.38e9
FIF = 20e6
START = 5e-9
PRF = -50.0
# 0.505 of the open-circuit peak reaches the pairs' gates
GATE = 0.505 * math.sqrt(0.8 * 10 ** (PRF / 10))
IF_PEAK = 2 * GATE
VLO2 = 0.4
LO_PEAK = 0.33
LO_EDGE = 20e-12


def write_record(path, time, *columns):
    np.savetxt(path, np.column_stack([time, *columns]), fmt="%.17g")


def sample_times(stop, step=STEP):
    return np.arange(round(stop / step) + 1) * step


def trapezoid(time, frequency, peak, rise=30e-12, fall=30e-12, delay=0.0, offset=0.0):
    # Swing fully over each edge, rising from phase 0 and falling from phase 0.5
    phase = ((time - delay) * frequency) % 1.0
    wave = np.interp(phase, [0.0, rise * frequency, 0.5, 0.5 + fall * frequency, 1.0],
                     [-1.0, 1.0, 1.0, -1.0, -1.0])
    return offset + peak * wave


def fundamental(peak, edge, frequency):
    return 4 / math.pi * peak * math.sin(math.pi * edge * frequency) / (math.pi * edge * frequency)


def expected_rejection(ratio, error_deg):
    cosine = 2 * ratio * math.cos(math.radians(error_deg))
    return 10 * math.log10((1 + cosine + ratio ** 2) / (1 - cosine + ratio ** 2))


# iq_gain

def pair(ratio=1.0, error_deg=0.0, rf_above=True, peak_i=IF_PEAK):
    # Q leads at the IF with the RF above the LO and lags below it
    sign = 1 if rf_above else -1

    def channels(time):
        angle = 2 * np.pi * FIF * time
        in_phase = peak_i * np.cos(angle + 0.4)
        quadrature = ratio * peak_i * np.cos(angle + 0.4 + sign * math.radians(90 + error_deg))
        return in_phase, quadrature
    return channels


def complex_if(wanted, image, rf_above=True):
    # Place the wanted line of z = I + jQ at flo - frf and the image at frf - flo
    sign = -1 if rf_above else 1

    def channels(time):
        angle = 2 * np.pi * FIF * time
        z = wanted * np.exp(1j * sign * angle) + image * np.exp(-1j * sign * (angle + 0.3))
        return z.real, z.imag
    return channels


def write_gain(folder, channels=None, frf=FRF, rf_peak=GATE, stop=55e-9, stated=f"prf = {PRF:g}",
               swap=False):
    (folder / "iq_gain.txt").write_text(
        f"frf = {frf:g}\nflo = {FLO:g}\n{stated}\nstart = {START:g}\n")
    time = sample_times(stop)
    in_phase, quadrature = (channels or pair(rf_above=frf > FLO))(time)
    if swap:
        in_phase, quadrature = quadrature, in_phase

    # Add offsets and an LO leak that the tones must ignore
    leak = 5e-3 * np.sin(2 * np.pi * FLO * time)
    rf = rf_peak * np.sin(2 * np.pi * frf * time) + 20e-6 * np.sin(2 * np.pi * FLO * time + 0.2)
    write_record(folder / "iq_gain.dat", time, in_phase + 2e-3 + leak, quadrature - 1e-3 - leak, rf)


def test_gain_of_each_channel(tmp_path):
    write_gain(tmp_path, pair(ratio=1.25))
    figures = iq.gain(tmp_path)
    assert figures["gain_i_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert figures["gain_q_db"] == pytest.approx(20 * math.log10(2.5), abs=1e-3)
    assert figures["gain_match_signed_db"] == pytest.approx(20 * math.log10(1.25), abs=1e-4)


@pytest.mark.parametrize("frf", [FRF, FRF_BELOW])
@pytest.mark.parametrize("ratio, error_deg", [(1.05, 2.0), (1 / 1.05, -2.0), (1.2, -7.0),
                                               (0.8, 7.0)])
def test_gain_known_phase_and_gain_error(tmp_path, frf, ratio, error_deg):
    write_gain(tmp_path, pair(ratio, error_deg, rf_above=frf > FLO), frf=frf)
    figures = iq.gain(tmp_path)
    assert figures["image_rejection_db"] == pytest.approx(expected_rejection(ratio, error_deg),
                                                          abs=1e-3)
    assert figures["quadrature_signed_deg"] == pytest.approx(error_deg, abs=1e-3)
    assert figures["quadrature_error_deg"] == pytest.approx(abs(error_deg), abs=1e-3)
    assert figures["gain_match_signed_db"] == pytest.approx(20 * math.log10(ratio), abs=1e-4)
    assert figures["gain_match_db"] == pytest.approx(abs(20 * math.log10(ratio)), abs=1e-4)


@pytest.mark.parametrize("frf", [FRF, FRF_BELOW])
@pytest.mark.parametrize("image, rejection", [(0.01, 40.0), (0.1, 20.0), (0.5, 6.0206)])
def test_gain_known_image(tmp_path, frf, image, rejection):
    write_gain(tmp_path, complex_if(IF_PEAK, image * IF_PEAK, rf_above=frf > FLO), frf=frf)
    assert iq.gain(tmp_path)["image_rejection_db"] == pytest.approx(rejection, abs=1e-3)


@pytest.mark.parametrize("frf", [FRF, FRF_BELOW])
def test_gain_swapped_order_is_negative(tmp_path, frf):
    write_gain(tmp_path, pair(1.05, 2.0, rf_above=frf > FLO), frf=frf, swap=True)
    figures = iq.gain(tmp_path)
    assert figures["image_rejection_db"] == pytest.approx(-expected_rejection(1.05, 2.0), abs=1e-3)
    assert figures["quadrature_error_deg"] == pytest.approx(178.0, abs=1e-3)
    assert figures["gain_match_signed_db"] == pytest.approx(-20 * math.log10(1.05), abs=1e-4)


def test_gain_rejects_missing_rf(tmp_path):
    write_gain(tmp_path, rf_peak=0.0)
    with pytest.raises(ValueError, match="RF at the pairs' gates"):
        iq.gain(tmp_path)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_gain_rejects_rf_off_by_factor_2(tmp_path, factor):
    write_gain(tmp_path, rf_peak=factor * GATE)
    with pytest.raises(ValueError, match="outside"):
        iq.gain(tmp_path)


def test_gain_rejects_level_unlike_stated(tmp_path):
    write_gain(tmp_path, stated="prf = -40")
    with pytest.raises(ValueError, match="outside"):
        iq.gain(tmp_path)


def test_gain_rejects_partial_period(tmp_path):
    write_gain(tmp_path, stop=54e-9)
    with pytest.raises(ValueError, match="not a whole number"):
        iq.gain(tmp_path)


@pytest.mark.parametrize("channel", [0, 1])
def test_gain_rejects_dead_channel(tmp_path, channel):
    def channels(time):
        outputs = list(pair()(time))
        outputs[channel] = np.zeros_like(time)
        return outputs
    write_gain(tmp_path, channels)
    with pytest.raises(ValueError, match="no line"):
        iq.gain(tmp_path)


# iq_div

def write_divider(folder, ratio=2, error_deg=0.0, order=1, master_peak=0.25, stop=15e-9,
                  master=None, peaks=(LO_PEAK, 0.36)):
    (folder / "iq_div.txt").write_text(f"flo2 = {FLO2:g}\nvlo2 = {VLO2:g}\nstart = {START:g}\n")
    time = sample_times(stop, 1e-12)
    frequency = FLO2 / ratio
    if master is None:
        master = master_peak * np.sin(2 * np.pi * frequency * time + 0.4) + 0.01
    # Q's slower fall and offset move its falling and zero crossings, not its rising
    # mid-level ones
    delay = order * (0.25 + error_deg / 360) / frequency
    gate_i = trapezoid(time, frequency, peaks[0], delay=0.1e-9)
    gate_q = trapezoid(time, frequency, peaks[1], fall=60e-12, delay=0.1e-9 + delay, offset=0.02)
    write_record(folder / "iq_div.dat", time, master, gate_i, gate_q)


@pytest.mark.parametrize("ratio", [2, 3])
def test_divider_ratio_and_swing(tmp_path, ratio):
    write_divider(tmp_path, ratio=ratio)
    figures = iq.divider(tmp_path)
    assert figures["div_ratio"] == pytest.approx(ratio, rel=1e-5)
    assert figures["div_swing_mv"] == pytest.approx(250.0, rel=1e-3)


@pytest.mark.parametrize("peaks", [(0.30, 0.36), (0.36, 0.15)])
def test_divider_least_lo_at_the_gates(tmp_path, peaks):
    write_divider(tmp_path, peaks=peaks)
    assert iq.divider(tmp_path)["lo_amp_min_mv"] == pytest.approx(1e3 * min(peaks), rel=1e-3)


@pytest.mark.parametrize("ratio", [2, 3])
@pytest.mark.parametrize("error_deg", [4.0, -4.0, 0.5])
def test_divider_known_quadrature(tmp_path, ratio, error_deg):
    write_divider(tmp_path, ratio=ratio, error_deg=error_deg)
    figures = iq.divider(tmp_path)
    assert figures["lo_quadrature_deg"] == pytest.approx(error_deg, abs=0.02)
    assert figures["lo_quadrature_error_deg"] == pytest.approx(abs(error_deg), abs=0.02)


def test_divider_swapped_lo_order(tmp_path):
    write_divider(tmp_path, order=-1)
    assert iq.divider(tmp_path)["lo_quadrature_error_deg"] == pytest.approx(180.0, abs=0.02)


def test_divider_rejects_idle_master(tmp_path):
    write_divider(tmp_path, master=np.zeros(15001))
    with pytest.raises(ValueError, match="does not divide"):
        iq.divider(tmp_path)


def test_divider_rejects_slow_master(tmp_path):
    time = sample_times(15e-9, 1e-12)
    write_divider(tmp_path, master=0.25 * np.sin(2 * np.pi * 0.6e9 * time))
    with pytest.raises(ValueError, match="does not divide"):
        iq.divider(tmp_path)


# iq_swing

def write_swing(folder, edges_i=(30e-12, 30e-12), edges_q=(30e-12, 30e-12), peaks=(0.30, 0.36)):
    (folder / "iq_lo.txt").write_text(f"flo = {FLO:g}\nstart = {START:g}\n")
    time = sample_times(15e-9, 1e-12)
    gate_i = trapezoid(time, FLO, peaks[0], *edges_i, delay=30e-12, offset=0.01)
    gate_q = trapezoid(time, FLO, peaks[1], *edges_q, delay=30e-12 + 0.25 / FLO, offset=-0.02)
    write_record(folder / "iq_lo.dat", time, gate_i, gate_q)


@pytest.mark.parametrize("peaks", [(0.30, 0.36), (0.36, 0.30)])
def test_swing_amplitudes(tmp_path, peaks):
    write_swing(tmp_path, peaks=peaks)
    figures = iq.swing(tmp_path)
    assert figures["lo_amp_min_mv"] == pytest.approx(300.0, abs=1e-6)
    assert figures["lo_amp_max_mv"] == pytest.approx(360.0, abs=1e-6)


def test_swing_30ps_edges_are_24ps(tmp_path):
    write_swing(tmp_path)
    assert iq.swing(tmp_path)["lo_edge_ps"] == pytest.approx(24.0, abs=0.01)


@pytest.mark.parametrize("edges_i, edges_q", [
    ((30e-12, 50e-12), (30e-12, 30e-12)),
    ((30e-12, 30e-12), (30e-12, 50e-12)),
    ((50e-12, 30e-12), (30e-12, 30e-12)),
    ((30e-12, 30e-12), (50e-12, 30e-12)),
])
def test_swing_picks_slowest_edge(tmp_path, edges_i, edges_q):
    write_swing(tmp_path, edges_i, edges_q)
    assert iq.swing(tmp_path)["lo_edge_ps"] == pytest.approx(40.0, abs=0.01)


def test_swing_rejects_flat_channel(tmp_path):
    write_swing(tmp_path, peaks=(0.30, 0.0))
    with pytest.raises(ValueError, match="no swing"):
        iq.swing(tmp_path)


# iq_feedthrough

GATE_LO = fundamental(LO_PEAK, LO_EDGE, FLO)
PIN_LO2 = fundamental(VLO2, 10e-12, 2 * FLO)


def write_feedthrough(folder, leaks_i=(-50.0, -38.0), leaks_q=(-44.0, -46.0), peaks=None,
                      lo2_peak=VLO2, stated=f"vlo2 = {VLO2:g}", extra=None):
    (folder / "iq_feedthrough.txt").write_text(f"flo = {FLO:g}\n{stated}\nstart = {START:g}\n")
    time = sample_times(15e-9)
    peak_i, peak_q = peaks or (LO_PEAK, LO_PEAK)
    gate_i = trapezoid(time, FLO, peak_i, LO_EDGE, LO_EDGE)
    gate_q = trapezoid(time, FLO, peak_q, LO_EDGE, LO_EDGE, delay=0.25 / FLO)
    if extra is not None:
        gate_i = gate_i + extra * np.sin(2 * np.pi * (FLO + 100e6) * time)
    lo2 = trapezoid(time, 2 * FLO, lo2_peak, 10e-12, 10e-12)

    # Give each IF a line at flo and at 2 flo, scaled to the record's drives
    outputs = []
    for (lo_db, lo2_db), phase, offset in ((leaks_i, 0.7, 3e-3), (leaks_q, 1.9, -2e-3)):
        outputs.append(offset
                       + 10 ** (lo_db / 20) * GATE_LO * np.sin(2 * np.pi * FLO * time + phase)
                       + 10 ** (lo2_db / 20) * PIN_LO2 * np.sin(4 * np.pi * FLO * time - phase))
    write_record(folder / "iq_feedthrough.dat", time, *outputs, gate_i, gate_q, lo2)


def test_feedthrough_known_leaks(tmp_path):
    write_feedthrough(tmp_path)
    figures = iq.feedthrough(tmp_path)
    assert figures["lo_if_i_db"] == pytest.approx(-50.0, abs=1e-3)
    assert figures["lo_if_q_db"] == pytest.approx(-44.0, abs=1e-3)
    assert figures["lo2_if_i_db"] == pytest.approx(-38.0, abs=1e-3)
    assert figures["lo2_if_q_db"] == pytest.approx(-46.0, abs=1e-3)


@pytest.mark.parametrize("leaks_i, leaks_q", [((-50.0, -38.0), (-44.0, -46.0)),
                                              ((-44.0, -46.0), (-50.0, -38.0))])
def test_feedthrough_picks_largest_of_each_pair(tmp_path, leaks_i, leaks_q):
    write_feedthrough(tmp_path, leaks_i, leaks_q)
    figures = iq.feedthrough(tmp_path)
    assert figures["lo_if_db"] == pytest.approx(-44.0, abs=1e-3)
    assert figures["lo2_if_db"] == pytest.approx(-38.0, abs=1e-3)


def test_feedthrough_ratio_is_to_own_gate(tmp_path):
    # Lower the Q gate LO, which raises the Q ratio alone
    write_feedthrough(tmp_path, peaks=(LO_PEAK, LO_PEAK / 2 + 0.1))
    figures = iq.feedthrough(tmp_path)
    ratio = 20 * math.log10(fundamental(LO_PEAK / 2 + 0.1, LO_EDGE, FLO) / GATE_LO)
    assert figures["lo_if_i_db"] == pytest.approx(-50.0, abs=1e-3)
    assert figures["lo_if_q_db"] == pytest.approx(-44.0 - ratio, abs=1e-3)


@pytest.mark.parametrize("peaks", [(0.0, LO_PEAK), (LO_PEAK, 0.12), (0.6, LO_PEAK)])
def test_feedthrough_rejects_gate_lo_level(tmp_path, peaks):
    write_feedthrough(tmp_path, peaks=peaks)
    with pytest.raises(ValueError, match="LO at the quad gates"):
        iq.feedthrough(tmp_path)


def test_feedthrough_rejects_larger_line_near_lo(tmp_path):
    write_feedthrough(tmp_path, extra=0.5)
    with pytest.raises(ValueError, match="larger than"):
        iq.feedthrough(tmp_path)


@pytest.mark.parametrize("lo2_peak, stated", [(0.0, f"vlo2 = {VLO2:g}"),
                                              (VLO2 / 2, f"vlo2 = {VLO2:g}"),
                                              (VLO2, f"vlo2 = {2 * VLO2:g}")])
def test_feedthrough_rejects_lo2_level(tmp_path, lo2_peak, stated):
    write_feedthrough(tmp_path, lo2_peak=lo2_peak, stated=stated)
    with pytest.raises(ValueError, match="LO2 at the pins"):
        iq.feedthrough(tmp_path)


def test_feedthrough_rejects_silent_if(tmp_path):
    write_feedthrough(tmp_path)
    time, *columns = np.loadtxt(tmp_path / "iq_feedthrough.dat", unpack=True)
    columns[1] = np.full_like(time, 1e-3)
    write_record(tmp_path / "iq_feedthrough.dat", time, *columns)
    with pytest.raises(ValueError, match="no line"):
        iq.feedthrough(tmp_path)


# iq_enable

TON = 10e-9
EDGE_MIDDLE = TON + 0.5e-9
ENABLE_STEP = 20e-12


def settle_expected(tau, step=0.08, tolerance=1e-3, period=1 / FLO):
    # Solve the exponential's average over the period that ends at t for the tolerance
    return tau * math.log(step * tau * math.expm1(period / tau) / (period * tolerance))


def common_mode(time, tau):
    since = np.maximum(time - EDGE_MIDDLE, 0.0)
    return 0.6 + 0.08 * np.exp(-since / tau)


def master_wave(time, wake, lock, stop=None, wrong=0.7 * FLO):
    phase = np.where(time >= lock, (time - lock) * FLO, (time - lock) * wrong)
    running = (time >= wake) & (time < (stop if stop is not None else np.inf))
    return np.where(running, 0.2 * np.sin(2 * np.pi * phase), 0.0)


def write_enable(folder, lock=40.1e-9, master=None):
    (folder / "iq_enable.txt").write_text(f"flo = {FLO:g}\nton = {TON:g}\n")
    time = sample_times(300e-9, ENABLE_STEP)
    if master is None:
        master = master_wave(time, 12e-9, lock)
    write_record(folder / "iq_enable.dat", time, master)


def write_settle(folder, taus=(8e-9, 15e-9), lock=40.1e-9, master=None):
    (folder / "iq_settle.txt").write_text(f"flo = {FLO:g}\nton = {TON:g}\n")
    time = sample_times(300e-9, ENABLE_STEP)
    if master is None:
        master = master_wave(time, 12e-9, lock)
    write_record(folder / "iq_settle.dat", time, common_mode(time, taus[0]),
                 common_mode(time, taus[1]), master)


@pytest.mark.parametrize("lock", [40.1e-9, 120.3e-9])
def test_enable_known_divide_time(tmp_path, lock):
    write_enable(tmp_path, lock=lock)
    figures = iq.enable(tmp_path)
    assert figures["divide_ns"] == pytest.approx(1e9 * (lock - EDGE_MIDDLE), abs=0.005)


def test_settle_known_times(tmp_path):
    write_settle(tmp_path)
    figures = iq.settle(tmp_path)
    # The last sample outside the band may come up to one step before the crossing
    for name, tau in (("settle_i_ns", 8e-9), ("settle_q_ns", 15e-9)):
        expected = 1e9 * settle_expected(tau)
        assert expected - 0.03 < figures[name] < expected + 0.005


@pytest.mark.parametrize("taus", [(8e-9, 15e-9), (15e-9, 8e-9)])
def test_settle_is_later_channel(tmp_path, taus):
    write_settle(tmp_path, taus=taus)
    settled = iq.settle(tmp_path)
    assert settled["settle_ns"] == pytest.approx(max(settled["settle_i_ns"],
                                                     settled["settle_q_ns"]), abs=1e-9)
    assert settled["settle_ns"] == pytest.approx(1e9 * settle_expected(15e-9), abs=0.03)
    assert settled["divide_ns"] == pytest.approx(1e9 * (40.1e-9 - EDGE_MIDDLE), abs=0.005)
    assert settled["start_ns"] == pytest.approx(settled["settle_ns"], abs=1e-9)


def test_settle_start_is_late_divider(tmp_path):
    write_settle(tmp_path, lock=120.3e-9)
    assert iq.settle(tmp_path)["start_ns"] == pytest.approx(1e9 * (120.3e-9 - EDGE_MIDDLE),
                                                             abs=0.005)


def test_settle_rejects_idle_divider(tmp_path):
    write_settle(tmp_path, master=np.zeros(15001))
    with pytest.raises(ValueError, match="does not divide"):
        iq.settle(tmp_path)


def test_enable_rejects_idle_divider(tmp_path):
    write_enable(tmp_path, master=np.zeros(15001))
    with pytest.raises(ValueError, match="does not divide"):
        iq.enable(tmp_path)


def test_enable_rejects_divider_off_frequency(tmp_path):
    time = sample_times(300e-9, ENABLE_STEP)
    write_enable(tmp_path, master=0.2 * np.sin(2 * np.pi * 0.9 * FLO * time))
    with pytest.raises(ValueError, match="does not divide"):
        iq.enable(tmp_path)


def test_enable_rejects_divider_that_stops(tmp_path):
    time = sample_times(300e-9, ENABLE_STEP)
    # Stop at a positive peak, so that the fall to zero is no rising crossing
    stop = 40.1e-9 + 500.25 / FLO
    write_enable(tmp_path, master=master_wave(time, 12e-9, 40.1e-9, stop=stop))
    with pytest.raises(ValueError, match="stops"):
        iq.enable(tmp_path)


def test_settle_rejects_slow_channel(tmp_path):
    write_settle(tmp_path, taus=(8e-9, 80e-9))
    with pytest.raises(ValueError, match="not settled"):
        iq.settle(tmp_path)


def test_settle_rejects_unsettled_channel(tmp_path):
    # A 3 mV wander at 50 MHz on Q never stays within 1 mV
    write_settle(tmp_path)
    time, common_i, common_q, master = np.loadtxt(tmp_path / "iq_settle.dat", unpack=True)
    common_q = common_q + 3e-3 * np.sin(2 * np.pi * 50e6 * time)
    write_record(tmp_path / "iq_settle.dat", time, common_i, common_q, master)
    with pytest.raises(ValueError, match="not settled"):
        iq.settle(tmp_path)


# every bench: missing and garbled files

WRITERS = {
    "iq_gain": (write_gain, "iq_gain"),
    "iq_div": (write_divider, "iq_div"),
    "iq_swing": (write_swing, "iq_lo"),
    "iq_feedthrough": (write_feedthrough, "iq_feedthrough"),
    "iq_enable": (write_enable, "iq_enable"),
    "iq_settle": (write_settle, "iq_settle"),
}


@pytest.mark.parametrize("bench", WRITERS)
@pytest.mark.parametrize("suffix", [".dat", ".txt"])
def test_bench_rejects_missing_file(tmp_path, bench, suffix):
    writer, stem = WRITERS[bench]
    writer(tmp_path)
    (tmp_path / f"{stem}{suffix}").unlink()
    with pytest.raises(ValueError, match="not found|cannot read"):
        iq.BENCHES[bench](tmp_path)


@pytest.mark.parametrize("bench", WRITERS)
@pytest.mark.parametrize("garble", ["word", "short"])
def test_bench_rejects_garbled_record(tmp_path, bench, garble):
    writer, stem = WRITERS[bench]
    writer(tmp_path)
    path = tmp_path / f"{stem}.dat"
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    lines[100] = " ".join(fields[:-1] + ["oops"]) if garble == "word" else " ".join(fields[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=":101:"):
        iq.BENCHES[bench](tmp_path)


@pytest.mark.parametrize("bench", WRITERS)
def test_bench_rejects_garbled_settings(tmp_path, bench):
    writer, stem = WRITERS[bench]
    writer(tmp_path)
    path = tmp_path / f"{stem}.txt"
    path.write_text(path.read_text().replace("start", "start fast").replace("ton", "ton soon"))
    with pytest.raises(ValueError, match="not a new 'name = number'|missing"):
        iq.BENCHES[bench](tmp_path)


# main

def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_swing(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert iq.main(["iq", "iq_swing"]) == 0
    out = capsys.readouterr().out
    assert "lo_edge_ps = 24" in out
    assert "lo_amp_min_mv = 300" in out


def test_main_fails_on_bad_record(tmp_path, monkeypatch, capsys):
    write_divider(tmp_path, master=np.zeros(15001))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert iq.main(["iq", "iq_div"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "does not divide" in captured.err


@pytest.mark.parametrize("argv", [["iq"], ["iq", "gain"], ["iq", "iq_gain", "extra"]])
def test_main_rejects_unknown_bench(tmp_path, monkeypatch, argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert iq.main(argv) == 2
