"""Bench post-processing tests."""

import math

import numpy as np
import pytest

from henmo import post

STEP = 2.5e-12
FLO = 2.4e9
FRF = 2.42e9
FIF = 20e6
START = 5e-9
LSB = 1.6e-3
BOLTZMANN = 1.380649e-23


def write_record(path, time, *columns):
    rows = np.column_stack([time, *columns])
    np.savetxt(path, rows, fmt="%.17g")


def sample_times(stop):
    return np.arange(round(stop / STEP) + 1) * STEP


def write_gain(folder, if_amplitude=0.01, rf_amplitude=0.005, settling=0.0):
    (folder / "gain.txt").write_text(f"frf = {FRF:g}\nflo = {FLO:g}\nstart = {START:g}\n")
    time = sample_times(55e-9)
    if_diff = (if_amplitude * np.sin(2 * np.pi * FIF * time) + 2e-3
               + 5e-3 * np.sin(2 * np.pi * FLO * time))
    rf_diff = rf_amplitude * np.sin(2 * np.pi * FRF * time)

    # Add a start-up step that ends before the window
    early = time < 4e-9
    if_diff[early] += settling
    rf_diff[early] -= settling
    write_record(folder / "gain.dat", time, if_diff, rf_diff)


def write_feedthrough(folder, drive=0.3, ratio=0.01):
    (folder / "feedthrough.txt").write_text(f"flo = {FLO:g}\nstart = {START:g}\n")
    time = sample_times(15e-9)
    lo_diff = drive * np.sin(2 * np.pi * FLO * time)
    if_diff = ratio * drive * np.sin(2 * np.pi * FLO * time + 0.7) + 1e-3
    write_record(folder / "feedthrough.dat", time, if_diff, lo_diff)


def ideal_levels():
    return [(code - 32) * LSB + 0.7e-3 for code in range(64)]


def write_levels(folder, levels, order=None):
    codes = order if order is not None else range(len(levels))
    lines = [f"{code} {levels[code]:.12g}" for code in codes]
    (folder / "dac.txt").write_text("\n".join(lines) + "\n")


def thermal_density(temperature_c):
    return math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * 100.0)


# read_values

def test_values_reads_names(tmp_path):
    path = tmp_path / "bench.txt"
    path.write_text("frf = 2.42e9\n\nflo=2.4E+09\n  start =  5e-9 \n")
    values = post.read_values(path, ["frf", "flo", "start"])
    assert values == {"frf": 2.42e9, "flo": 2.4e9, "start": 5e-9}


def test_values_rejects_missing_name(tmp_path):
    path = tmp_path / "bench.txt"
    path.write_text("frf = 2.42e9\nflo = 2.4e9\n")
    with pytest.raises(ValueError, match="missing start"):
        post.read_values(path, ["frf", "flo", "start"])


@pytest.mark.parametrize("line", ["frf 2.42e9", "frf = high", "frf = nan", "frf = inf", "frf = "])
def test_values_rejects_garbled_line(tmp_path, line):
    path = tmp_path / "bench.txt"
    path.write_text(f"flo = 2.4e9\n{line}\n")
    with pytest.raises(ValueError, match=":2:"):
        post.read_values(path, ["flo"])


def test_values_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        post.read_values(tmp_path / "absent.txt", [])


# read_levels

def test_levels_returned_in_code_order(tmp_path):
    levels = ideal_levels()
    order = list(range(64))
    np.random.default_rng(5).shuffle(order)
    write_levels(tmp_path, levels, order)
    assert post.read_levels(tmp_path / "dac.txt") == pytest.approx(levels, abs=1e-15)


def test_levels_rejects_missing_code(tmp_path):
    write_levels(tmp_path, ideal_levels(), [code for code in range(64) if code != 17])
    with pytest.raises(ValueError, match="not 0 to 63"):
        post.read_levels(tmp_path / "dac.txt")


def test_levels_rejects_63_codes(tmp_path):
    write_levels(tmp_path, ideal_levels(), range(63))
    with pytest.raises(ValueError, match="not 0 to 63"):
        post.read_levels(tmp_path / "dac.txt")


def test_levels_rejects_repeated_code(tmp_path):
    write_levels(tmp_path, ideal_levels(), [*range(64), 40])
    with pytest.raises(ValueError, match="repeated"):
        post.read_levels(tmp_path / "dac.txt")


@pytest.mark.parametrize("line", ["12 0.01 0.02", "12 low", "12", "twelve 0.01", "12 nan"])
def test_levels_rejects_garbled_line(tmp_path, line):
    write_levels(tmp_path, ideal_levels())
    path = tmp_path / "dac.txt"
    lines = path.read_text().splitlines()
    lines[12] = line
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=":13:"):
        post.read_levels(path)


def test_levels_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        post.read_levels(tmp_path / "dac.txt")


# gain

def test_gain_ignores_offset_and_lo_leak(tmp_path):
    write_gain(tmp_path)
    assert post.gain(tmp_path)["gain_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_gain_swapped_amplitudes_negate(tmp_path):
    write_gain(tmp_path, if_amplitude=0.005, rf_amplitude=0.01)
    assert post.gain(tmp_path)["gain_db"] == pytest.approx(-20 * math.log10(2), abs=1e-3)


def test_gain_ignores_settling_before_start(tmp_path):
    write_gain(tmp_path)
    clean = post.gain(tmp_path)["gain_db"]
    write_gain(tmp_path, settling=0.5)
    assert post.gain(tmp_path)["gain_db"] == pytest.approx(clean, abs=1e-9)


def test_gain_rejects_missing_record(tmp_path):
    write_gain(tmp_path)
    (tmp_path / "gain.dat").unlink()
    with pytest.raises(ValueError, match="not found"):
        post.gain(tmp_path)


# feedthrough

def test_feedthrough_gives_leak_ratio(tmp_path):
    write_feedthrough(tmp_path)
    assert post.feedthrough(tmp_path)["lo_if_db"] == pytest.approx(-40.0, abs=1e-3)


def test_feedthrough_rejects_dead_lo(tmp_path):
    write_feedthrough(tmp_path, drive=0.0)
    with pytest.raises(ValueError, match="no tone"):
        post.feedthrough(tmp_path)


# dac

def test_dac_ideal_figures(tmp_path):
    write_levels(tmp_path, ideal_levels())
    figures = post.dac(tmp_path)
    assert figures["lsb_mv"] == pytest.approx(1.6, abs=1e-9)
    assert figures["range_mv"] == pytest.approx(31 * 1.6, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["step_min_lsb"] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("code", [2, 60])
def test_dac_wide_step_gives_dnl(tmp_path, code):
    # Raise one level by half an LSB, so the step into it is 1.5 LSB and the end points stay put
    levels = ideal_levels()
    levels[code] += 0.5 * LSB
    write_levels(tmp_path, levels)
    figures = post.dac(tmp_path)
    assert figures["dnl_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert figures["lsb_mv"] == pytest.approx(1.6, abs=1e-9)


# noise_figure_db

def test_noise_figure_of_source_noise():
    expected = 10 * math.log10(math.pi ** 2 / 8)
    assert post.noise_figure_db([thermal_density(27.0)], 27.0) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(0.912, abs=1e-3)


def test_noise_figure_doubled_voltage_adds_6db():
    single = post.noise_figure_db([thermal_density(27.0)], 27.0)
    double = post.noise_figure_db([2 * thermal_density(27.0)], 27.0)
    assert double - single == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_noise_figure_averages_squares():
    high, low = 3e-9, 1e-9
    forward = post.noise_figure_db([high, low], 27.0)
    backward = post.noise_figure_db([low, high], 27.0)
    mean = math.sqrt((high ** 2 + low ** 2) / 2)
    assert forward == pytest.approx(backward, abs=1e-12)
    assert forward == pytest.approx(post.noise_figure_db([mean], 27.0), abs=1e-9)


@pytest.mark.parametrize("density", [[0.0], [-1e-9], [math.nan], [], [2e-9, 0.0]])
def test_noise_figure_rejects_bad_density(density):
    with pytest.raises(ValueError):
        post.noise_figure_db(density, 27.0)


@pytest.mark.parametrize("temperature", [-273.15, -300.0, math.nan])
def test_noise_figure_rejects_bad_temperature(temperature):
    with pytest.raises(ValueError):
        post.noise_figure_db([2e-9], temperature)


# noise

def test_noise_reads_temperature(tmp_path, monkeypatch):
    (tmp_path / "noise.txt").write_text(
        f"inoise_high = {thermal_density(85.0):.12g}\ninoise_low = {thermal_density(85.0):.12g}\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    figure = post.noise(tmp_path)["nf_dsb_db"]
    assert figure == pytest.approx(10 * math.log10(math.pi ** 2 / 8), abs=1e-6)


@pytest.mark.parametrize("temperature", [None, "", "warm"])
def test_noise_rejects_missing_temperature(tmp_path, monkeypatch, temperature):
    (tmp_path / "noise.txt").write_text("inoise_high = 3e-9\ninoise_low = 2e-9\n")
    if temperature is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    with pytest.raises(ValueError, match="SIGNOFF_TEMP"):
        post.noise(tmp_path)


# main

def test_main_prints_gain(tmp_path, monkeypatch, capsys):
    write_gain(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "gain"]) == 0
    name, equals, value = capsys.readouterr().out.strip().partition(" = ")
    assert (name, equals) == ("gain_db", " = ")
    assert float(value) == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_main_garbled_file_prints_nothing(tmp_path, monkeypatch, capsys):
    write_gain(tmp_path)
    (tmp_path / "gain.txt").write_text("frf = 2.42e9\nflo = oops\nstart = 5e-9\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "gain"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "gain.txt:2" in output.err


@pytest.mark.parametrize("argv", [["post", "swing"], ["post"], ["post", "gain", "dac"]])
def test_main_rejects_unknown_bench(tmp_path, monkeypatch, capsys, argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(argv) == 2
    assert capsys.readouterr().out == ""


def test_main_rejects_missing_folder(tmp_path, monkeypatch, capsys):
    write_gain(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "gain"]) == 2
    assert capsys.readouterr().out == ""


def test_read_values_rejects_repeated_name(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text("frf = 2.42e9\nfrf = 2.5e9\n")
    with pytest.raises(ValueError):
        post.read_values(path, ["frf"])
