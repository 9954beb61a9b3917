"""Bench post-processing tests."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from henmo import post

STEP = 2.5e-12
FLO = 2.4e9
FRF = 2.42e9
FIF = 20e6
START = 5e-9
LSB = 1.6e-3

# stimulus as the benches give it at tt
PRF = -50.0
# 0.505 of the open-circuit peak reaches the pair's gates
GATE_SHARE = 0.505
LO_LEAK = 20e-6
VLO = 0.35
# LO square wave at the quad gates, 20 ps edges, and its fundamental over its peak
LO_PEAK_SHARE = 0.94
LO_EDGE = 20e-12
LO_FUNDAMENTAL = 4 / math.pi * math.sin(math.pi * LO_EDGE * FLO) / (math.pi * LO_EDGE * FLO)


def open_peak(dbm):
    return math.sqrt(0.8 * 10 ** (dbm / 10))


GATE = GATE_SHARE * open_peak(PRF)


def write_record(path, time, *columns):
    rows = np.column_stack([time, *columns])
    np.savetxt(path, rows, fmt="%.17g")


def sample_times(stop):
    return np.arange(round(stop / STEP) + 1) * STEP


def write_gain(folder, if_amplitude=2 * GATE, rf_amplitude=GATE, settling=0.0, lines=(),
               stated=f"prf = {PRF:g}"):
    (folder / "gain.txt").write_text(
        f"frf = {FRF:g}\nflo = {FLO:g}\n{stated}\nstart = {START:g}\n")
    time = sample_times(55e-9)
    if_diff = (if_amplitude * np.sin(2 * np.pi * FIF * time) + 2e-3
               + 5e-3 * np.sin(2 * np.pi * FLO * time))
    rf_diff = (rf_amplitude * np.sin(2 * np.pi * FRF * time)
               + LO_LEAK * np.sin(2 * np.pi * FLO * time + 0.2))
    for frequency, amplitude in lines:
        rf_diff += amplitude * np.sin(2 * np.pi * frequency * time + 1.3)

    # Add a start-up step that ends before the window
    early = time < 4e-9
    if_diff[early] += settling
    rf_diff[early] -= settling
    write_record(folder / "gain.dat", time, if_diff, rf_diff)


def lo_square(time, peak):
    # Trapezoid of the stimulus, each period starting at mid-swing
    phase = (time * FLO) % 1.0
    rise = LO_EDGE * FLO / 2
    wave = np.interp(phase, [0.0, rise, 0.5 - rise, 0.5 + rise, 1.0 - rise, 1.0],
                     [0.0, 1.0, 1.0, -1.0, -1.0, 0.0])
    return peak * wave


def write_feedthrough(folder, peak=LO_PEAK_SHARE * VLO, ratio=0.01, stated=f"vlo = {VLO:g}"):
    (folder / "feedthrough.txt").write_text(f"flo = {FLO:g}\n{stated}\nstart = {START:g}\n")
    time = sample_times(15e-9)
    lo_diff = lo_square(time, peak) + 1e-9 * np.sin(2 * np.pi * FLO * time)
    drive = LO_FUNDAMENTAL * LO_PEAK_SHARE * VLO
    if_diff = ratio * drive * np.sin(2 * np.pi * FLO * time + 0.7) + 1e-3
    write_record(folder / "feedthrough.dat", time, if_diff, lo_diff)


def ideal_levels():
    return [(code - 32) * LSB + 0.7e-3 for code in range(64)]


def write_levels(folder, levels, order=None):
    codes = order if order is not None else range(len(levels))
    lines = [f"{code} {levels[code]:.12g}" for code in codes]
    (folder / "dac.txt").write_text("\n".join(lines) + "\n")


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
    write_gain(tmp_path, if_amplitude=GATE / 2)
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


# Every corner, the band and the I/Q pair's shared network lie between these shares.
@pytest.mark.parametrize("share", [0.43, 0.57])
def test_gain_accepts_share_of_every_corner(tmp_path, share):
    write_gain(tmp_path, if_amplitude=2 * share * open_peak(PRF),
               rf_amplitude=share * open_peak(PRF))
    assert post.gain(tmp_path)["gain_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_gain_rejects_record_without_tone(tmp_path):
    # The deck without its tone gives 5 uV of IF over 35 nV of residue beside the LO leak
    write_gain(tmp_path, if_amplitude=5e-6, rf_amplitude=35e-9)
    with pytest.raises(ValueError, match="RF at the pair's gates is .* outside"):
        post.gain(tmp_path)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_gain_rejects_tone_off_by_factor_2(tmp_path, factor):
    write_gain(tmp_path, if_amplitude=2 * factor * GATE, rf_amplitude=factor * GATE)
    with pytest.raises(ValueError, match="outside"):
        post.gain(tmp_path)


@pytest.mark.parametrize("stated", [PRF - 6.0, PRF + 6.0])
def test_gain_rejects_level_unlike_stated(tmp_path, stated):
    write_gain(tmp_path, stated=f"prf = {stated:g}")
    with pytest.raises(ValueError, match="outside"):
        post.gain(tmp_path)


@pytest.mark.parametrize("offset", [-40e6, 40e6], ids=["below", "above"])
def test_gain_rejects_larger_line_near_tone(tmp_path, offset):
    write_gain(tmp_path, lines=[(FRF + offset, 1.5 * GATE)])
    with pytest.raises(ValueError, match=re.escape(f"line at {FRF + offset:g} Hz (")):
        post.gain(tmp_path)


def test_gain_ignores_larger_line_far_from_tone(tmp_path):
    write_gain(tmp_path, lines=[(FRF + 200e6, 2 * GATE)])
    assert post.gain(tmp_path)["gain_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_gain_rejects_missing_level(tmp_path):
    write_gain(tmp_path, stated="")
    with pytest.raises(ValueError, match="missing prf"):
        post.gain(tmp_path)


# feedthrough

def test_feedthrough_gives_leak_ratio(tmp_path):
    write_feedthrough(tmp_path)
    assert post.feedthrough(tmp_path)["lo_if_db"] == pytest.approx(-40.0, abs=1e-3)


def test_feedthrough_rejects_dead_lo(tmp_path):
    write_feedthrough(tmp_path, peak=0.0)
    with pytest.raises(ValueError, match="LO at the quad gates is .* outside"):
        post.feedthrough(tmp_path)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_feedthrough_rejects_lo_off_by_factor_2(tmp_path, factor):
    write_feedthrough(tmp_path, peak=factor * LO_PEAK_SHARE * VLO)
    with pytest.raises(ValueError, match="outside"):
        post.feedthrough(tmp_path)


@pytest.mark.parametrize("stated", [VLO / 2, 2 * VLO])
def test_feedthrough_rejects_lo_unlike_stated(tmp_path, stated):
    write_feedthrough(tmp_path, stated=f"vlo = {stated:g}")
    with pytest.raises(ValueError, match="outside"):
        post.feedthrough(tmp_path)


def test_feedthrough_rejects_missing_amplitude(tmp_path):
    write_feedthrough(tmp_path, stated="")
    with pytest.raises(ValueError, match="missing vlo"):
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


# noise

SOURCE_DENSITY = 9e-12
IMPEDANCE = 2000.0


def noise_text(frequency, densities, parts=True):
    lines = [f"frequency = {frequency:.10e}", "inoise_spectrum = 1e-09"]
    for name, value in densities.items():
        lines.append(f"onoise_{name} = {value:.10e}")
        if parts:
            lines.append(f"onoise_{name}_thermal = {value:.10e}")
            lines.append(f"onoise_{name}_flicker = 0.0")
    total = math.sqrt(sum(value ** 2 for value in densities.values()))
    lines.append(f"onoise_spectrum = {total:.10e}")
    return "\n".join(lines) + "\n"


# a device of each block, as ngspice names them in the noise deck
DEVICES = {
    "xbias": "n.xbias.xrtp.nr1",
    "xgm": "n.xgm.xmp.nsg13_lv_nmos",
    "xload": "n.xload.xrp1.nr1",
    "xquad": "n.xquad.xm1.nsg13_lv_nmos",
    "xsw": "n.xsw.xp5.nsg13_lv_pmos",
    "xdac": "n.xdac.xb5_0.nsg13_lv_pmos",
}
# too little noise to move a figure by 1e-6 dB
TRACE = 1e-15


def rf_side(extra=0.0):
    # Source and RF blocks, with IF blocks that the RF runs must leave out
    densities = {"rrfp": SOURCE_DENSITY, "rrfn": SOURCE_DENSITY, DEVICES["xbias"]: TRACE,
                 DEVICES["xgm"]: extra or TRACE, DEVICES["xload"]: 5e-12, DEVICES["xdac"]: 7e-12}
    return densities


def if_side(density=TRACE, blocks=post.IF_BLOCKS):
    # IF blocks sharing density, with RF devices that the IF run must leave out
    densities = {"rrfp": 1e-9, DEVICES["xgm"]: 9e-9, DEVICES["xbias"]: 2e-9}
    for block in post.IF_BLOCKS:
        densities[DEVICES[block]] = density / math.sqrt(len(blocks)) if block in blocks else TRACE
    return densities


def write_noise(folder, rf=None, image=None, at_if=None, impedance=IMPEDANCE):
    (folder / "noise.txt").write_text(
        f"frf = 2.42E+09\nfimage = 2.38E+09\nfif = 2E+07\n"
        f"z_high = {impedance}\nz_low = {impedance}\n")
    for state in ("high", "low"):
        (folder / f"noise_{state}_rf.txt").write_text(noise_text(2.42e9, rf or rf_side()))
        (folder / f"noise_{state}_image.txt").write_text(noise_text(2.38e9, image or rf_side()))
        (folder / f"noise_{state}_if.txt").write_text(noise_text(2e7, at_if or if_side()))


def test_noise_of_source_alone_is_0db(tmp_path):
    write_noise(tmp_path)
    assert post.noise(tmp_path)["nf_dsb_db"] == pytest.approx(0.0, abs=1e-6)


def test_noise_rf_side_equal_to_source_adds_3db(tmp_path):
    extra = math.sqrt(2) * SOURCE_DENSITY
    write_noise(tmp_path, rf=rf_side(extra), image=rf_side(extra))
    assert post.noise(tmp_path)["nf_dsb_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_noise_one_sideband_counts_half(tmp_path):
    extra = math.sqrt(2) * SOURCE_DENSITY
    write_noise(tmp_path, rf=rf_side(extra))
    assert post.noise(tmp_path)["nf_dsb_db"] == pytest.approx(10 * math.log10(1.5), abs=1e-6)
    write_noise(tmp_path, image=rf_side(extra))
    assert post.noise(tmp_path)["nf_dsb_db"] == pytest.approx(10 * math.log10(1.5), abs=1e-6)


def test_noise_if_side_is_not_converted(tmp_path):
    # Converted source noise at the IF is 2 (2/pi)^2 Z^2 (2 S^2) over both sidebands
    converted = 2 * (2 / math.pi) ** 2 * IMPEDANCE ** 2 * 2 * SOURCE_DENSITY ** 2
    write_noise(tmp_path, at_if=if_side(math.sqrt(converted)))
    assert post.noise(tmp_path)["nf_dsb_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_noise_if_side_scales_with_impedance(tmp_path):
    converted = 2 * (2 / math.pi) ** 2 * IMPEDANCE ** 2 * 2 * SOURCE_DENSITY ** 2
    write_noise(tmp_path, at_if=if_side(math.sqrt(converted)), impedance=2 * IMPEDANCE)
    assert post.noise(tmp_path)["nf_dsb_db"] == pytest.approx(10 * math.log10(1.25), abs=1e-6)


def test_noise_counts_quad_and_dac_at_if(tmp_path):
    converted = 2 * (2 / math.pi) ** 2 * IMPEDANCE ** 2 * 2 * SOURCE_DENSITY ** 2
    write_noise(tmp_path, at_if=if_side(math.sqrt(converted), blocks=("xquad", "xdac")))
    assert post.noise(tmp_path)["nf_dsb_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)


def without(densities, *blocks):
    return {name: value for name, value in densities.items() if post.block(name) not in blocks}


@pytest.mark.parametrize("state", ["high", "low"])
def test_noise_rejects_if_run_missing_block(tmp_path, state):
    write_noise(tmp_path)
    path = tmp_path / f"noise_{state}_if.txt"
    path.write_text(noise_text(2e7, without(if_side(), "xquad", "xdac")))
    with pytest.raises(ValueError, match=f"noise_{state}_if.txt: no noise from xquad, xdac"):
        post.noise(tmp_path)


@pytest.mark.parametrize("block", post.IF_BLOCKS)
def test_noise_rejects_if_run_missing_any_block(tmp_path, block):
    write_noise(tmp_path, at_if=without(if_side(), block))
    with pytest.raises(ValueError, match=f"no noise from {block}$"):
        post.noise(tmp_path)


@pytest.mark.parametrize("run, frequency", [("rf", 2.42e9), ("image", 2.38e9)])
@pytest.mark.parametrize("block", post.RF_BLOCKS)
def test_noise_rejects_rf_run_missing_block(tmp_path, run, frequency, block):
    write_noise(tmp_path)
    path = tmp_path / f"noise_low_{run}.txt"
    path.write_text(noise_text(frequency, without(rf_side(), block)))
    with pytest.raises(ValueError, match=f"noise_low_{run}.txt: no noise from {block}$"):
        post.noise(tmp_path)


def test_noise_rejects_block_without_noise(tmp_path):
    densities = if_side()
    densities[DEVICES["xload"]] = 0.0
    write_noise(tmp_path, at_if=densities)
    with pytest.raises(ValueError, match="no noise from xload$"):
        post.noise(tmp_path)


def test_noise_blocks_of_real_record():
    # ngspice 45 noise of a kit rppd and sg13_lv_nmos in subcircuit xload, with rs and rl outside
    path = Path(__file__).resolve().parent / "cases" / "ngspice_noise_subcircuit.txt"
    frequency, totals = post.read_noise(path)
    assert frequency == 1e6
    assert sorted(totals) == ["n.xload.xm.nsg13_lv_nmos", "n.xload.xr.nr1", "rl", "rs"]
    assert {post.block(name) for name in totals} == {"xload", "rl", "rs"}
    post.check_blocks(path, totals, ["xload"])
    with pytest.raises(ValueError, match="no noise from xquad$"):
        post.check_blocks(path, totals, ["xload", "xquad"])


def test_noise_rejects_wrong_frequency(tmp_path):
    write_noise(tmp_path)
    (tmp_path / "noise_low_image.txt").write_text(noise_text(2.42e9, rf_side()))
    with pytest.raises(ValueError, match="not 2.38e"):
        post.noise(tmp_path)


def test_noise_rejects_missing_source(tmp_path):
    densities = rf_side()
    del densities["rrfn"]
    write_noise(tmp_path, rf=densities)
    with pytest.raises(ValueError, match="source resistors"):
        post.noise(tmp_path)


def test_noise_rejects_sum_unlike_spectrum(tmp_path):
    write_noise(tmp_path)
    text = (tmp_path / "noise_high_rf.txt").read_text()
    (tmp_path / "noise_high_rf.txt").write_text(text.replace("onoise_rrfp = ", "onoise_rrfp = 3"))
    with pytest.raises(ValueError, match="sum to"):
        post.noise(tmp_path)


@pytest.mark.parametrize("line", ["onoise_rrfp = nan", "onoise_rrfp = -1e-12", "onoise_rrfp = lots"])
def test_noise_rejects_garbled_density(tmp_path, line):
    write_noise(tmp_path)
    with open(tmp_path / "noise_low_if.txt", "a") as record:
        record.write(line + "\n")
    with pytest.raises(ValueError):
        post.noise(tmp_path)


def test_noise_rejects_repeated_total(tmp_path):
    write_noise(tmp_path)
    with open(tmp_path / "noise_high_image.txt", "a") as record:
        record.write("onoise_rrfn = 1.0000000000e-11\n")
    with pytest.raises(ValueError, match="more than one value"):
        post.noise(tmp_path)


def test_noise_accepts_repeated_part(tmp_path):
    write_noise(tmp_path)
    with open(tmp_path / "noise_high_image.txt", "a") as record:
        record.write("onoise_rrfn_flicker = 3.0e-13\n")
    assert post.noise(tmp_path)["nf_dsb_db"] == pytest.approx(0.0, abs=1e-6)


def test_noise_rejects_missing_run(tmp_path):
    write_noise(tmp_path)
    (tmp_path / "noise_low_if.txt").unlink()
    with pytest.raises(ValueError):
        post.noise(tmp_path)


def test_noise_rejects_missing_impedance(tmp_path):
    write_noise(tmp_path)
    (tmp_path / "noise.txt").write_text("frf = 2.42E+09\nfimage = 2.38E+09\nfif = 2E+07\nz_high = 2000\n")
    with pytest.raises(ValueError, match="z_low"):
        post.noise(tmp_path)


# main

def test_main_prints_gain(tmp_path, monkeypatch, capsys):
    write_gain(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "gain"]) == 0
    name, equals, value = capsys.readouterr().out.strip().partition(" = ")
    assert (name, equals) == ("gain_db", " = ")
    assert float(value) == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_main_fails_without_tone(tmp_path, monkeypatch, capsys):
    write_gain(tmp_path, if_amplitude=5e-6, rf_amplitude=35e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "gain"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "outside" in output.err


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


# 1 dB compression bench

P1DB_STEP = 60e-9
P1DB_SETTLE = 10e-9
P1DB_LEVELS = [-40.0, -24.0, -20.0, -17.0, -15.0, -13.0, -11.0, -9.0, -7.0]


def write_p1db(folder, gains_db, levels=P1DB_LEVELS, stop=None, shares=None, line=None):
    # Each window's gate tone is its share of the level's open-circuit peak
    lines = [f"frf = {FRF:g}", f"flo = {FLO:g}", f"step = {P1DB_STEP:g}",
             f"settle = {P1DB_SETTLE:g}"]
    lines += [f"p{index} = {level:g}" for index, level in enumerate(levels)]
    (folder / "p1db.txt").write_text("\n".join(lines) + "\n")
    stop = stop if stop is not None else len(levels) * P1DB_STEP
    shares = shares if shares is not None else [GATE_SHARE] * len(levels)
    time = np.arange(round(stop / 10e-12) + 1) * 10e-12
    window = np.minimum((time // P1DB_STEP).astype(int), len(levels) - 1)
    peaks = np.array([open_peak(level) for level in levels])
    rf_amplitude = np.asarray(shares)[window] * peaks[window]
    if_amplitude = GATE_SHARE * peaks[window] * 10.0 ** (np.asarray(gains_db)[window] / 20.0)
    rf_diff = rf_amplitude * np.sin(2 * np.pi * FRF * time) + 1e-9 * np.sin(2 * np.pi * FLO * time)
    if line is not None:
        index, frequency, share = line
        rf_diff += np.where(window == index, share * peaks[index], 0.0) * np.sin(
            2 * np.pi * frequency * time)
    if_diff = if_amplitude * np.sin(2 * np.pi * FIF * time + 0.4) + 3e-3
    write_record(folder / "p1db.dat", time, if_diff, rf_diff)


def test_p1db_finds_bracketed_point(tmp_path):
    write_p1db(tmp_path, [11.0, 11.0, 10.9, 10.8, 10.6, 10.3, 9.8, 9.1, 8.1])
    figures = post.p1db(tmp_path)
    assert figures["small_gain_db"] == pytest.approx(11.0, abs=1e-3)
    assert figures["p1db_dbm"] == pytest.approx(-13.0 + 2.0 * 0.3 / 0.5, abs=0.01)


def test_p1db_earlier_compression_gives_lower_point(tmp_path):
    write_p1db(tmp_path, [11.0, 10.9, 10.5, 10.0, 9.0, 8.0, 7.0, 6.0, 5.0])
    assert post.p1db(tmp_path)["p1db_dbm"] == pytest.approx(-17.0, abs=0.01)


def test_p1db_rejects_no_compression(tmp_path):
    write_p1db(tmp_path, [11.0] * 9)
    with pytest.raises(ValueError, match="never falls"):
        post.p1db(tmp_path)


P1DB_GAINS = [11.0, 11.0, 10.9, 10.8, 10.6, 10.3, 9.8, 9.1, 8.1]


@pytest.mark.parametrize("window", [0, 8])
def test_p1db_rejects_window_without_tone(tmp_path, window):
    shares = [GATE_SHARE] * 9
    shares[window] = 0.0
    write_p1db(tmp_path, P1DB_GAINS, shares=shares)
    with pytest.raises(ValueError, match=f"window {window} is .* outside"):
        post.p1db(tmp_path)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_p1db_rejects_window_off_by_factor_2(tmp_path, factor):
    shares = [GATE_SHARE] * 9
    shares[5] *= factor
    write_p1db(tmp_path, P1DB_GAINS, shares=shares)
    with pytest.raises(ValueError, match="window 5 is .* outside"):
        post.p1db(tmp_path)


def test_p1db_rejects_levels_unlike_stated(tmp_path):
    # The staircase runs 6 dB under the levels that the deck states
    write_p1db(tmp_path, P1DB_GAINS, shares=[GATE_SHARE / 2] * 9)
    with pytest.raises(ValueError, match="window 0 is .* outside"):
        post.p1db(tmp_path)


def test_p1db_rejects_larger_line_near_tone(tmp_path):
    write_p1db(tmp_path, P1DB_GAINS, line=(3, FRF - 60e6, 2 * GATE_SHARE))
    with pytest.raises(ValueError, match=re.escape("window 3: the line at 2.36e+09 Hz")):
        post.p1db(tmp_path)


def test_p1db_rejects_short_record(tmp_path):
    write_p1db(tmp_path, [11.0, 11.0, 10.9, 10.8, 10.6, 10.3, 9.8, 9.1, 8.1], stop=8.5 * P1DB_STEP)
    with pytest.raises(ValueError, match="window 8"):
        post.p1db(tmp_path)


def test_p1db_rejects_gap_in_levels(tmp_path):
    write_p1db(tmp_path, [11.0, 11.0, 10.9, 10.8, 10.6, 10.3, 9.8, 9.1, 8.1])
    text = (tmp_path / "p1db.txt").read_text().replace("p3 = ", "p33 = ")
    (tmp_path / "p1db.txt").write_text(text)
    with pytest.raises(ValueError):
        post.p1db(tmp_path)


def test_p1db_rejects_garbled_record(tmp_path):
    write_p1db(tmp_path, [11.0, 11.0, 10.9, 10.8, 10.6, 10.3, 9.8, 9.1, 8.1])
    with open(tmp_path / "p1db.dat", "a") as record:
        record.write("1.0 nan 0.0\n")
    with pytest.raises(ValueError):
        post.p1db(tmp_path)


def test_p1db_rejects_missing_record(tmp_path):
    write_p1db(tmp_path, [11.0, 11.0, 10.9, 10.8, 10.6, 10.3, 9.8, 9.1, 8.1])
    (tmp_path / "p1db.dat").unlink()
    with pytest.raises(ValueError):
        post.p1db(tmp_path)


# two-tone bench

TONE_F1 = 2.440e9
TONE_F2 = 2.445e9
TONE_SETTLE = 10e-9
TONE_WINDOW = 200e-9
TONE_STEP = TONE_SETTLE + TONE_WINDOW
TONE_SAMPLE = 5e-12
TONE_LEVELS = [-35.0, -30.0]
# IF fundamentals at 40 and 45 MHz, products at 35 and 50 MHz
TONE_IF = [40e6, 45e6, 35e6, 50e6]


def two_tone_lines(levels=TONE_LEVELS):
    lines = [f"f1 = {TONE_F1:g}", f"f2 = {TONE_F2:g}", f"flo = {FLO:g}", f"step = {TONE_STEP:g}",
             f"settle = {TONE_SETTLE:g}", f"window = {TONE_WINDOW:g}"]
    return lines + [f"p{index} = {level:g}" for index, level in enumerate(levels)]


def write_two_tone(folder, amplitudes, lines=None, stop=None):
    # Hold each window's IF amplitudes: lower, upper, lower product, upper product
    lines = lines if lines is not None else two_tone_lines()
    (folder / "two_tone.txt").write_text("\n".join(lines) + "\n")
    stop = stop if stop is not None else len(amplitudes) * TONE_STEP
    time = np.arange(round(stop / TONE_SAMPLE) + 1) * TONE_SAMPLE
    window = np.minimum((time // TONE_STEP).astype(int), len(amplitudes) - 1)
    levels = np.asarray(amplitudes)[window]
    if_diff = np.full(time.shape, 2e-3)
    for column, (frequency, phase) in enumerate(zip(TONE_IF, [0.3, 1.1, 2.0, 2.9])):
        if_diff += levels[:, column] * np.sin(2 * np.pi * frequency * time + phase)
    write_record(folder / "two_tone.dat", time, if_diff)


def expected_iip3(level, lower, upper, lower_product, upper_product):
    return level + min(10.0 * math.log10(lower / lower_product),
                       10.0 * math.log10(upper / upper_product))


# The second window's products grow 8 times for 2 times the fundamentals, so reading
# the wrong window moves the answer by 1 dB.
@pytest.mark.parametrize("first", [(20e-3, 10e-3, 100e-6, 40e-6), (20e-3, 10e-3, 40e-6, 100e-6)],
                         ids=["lower product worse", "upper product worse"])
def test_two_tone_gives_worse_pair_of_first_level(tmp_path, first):
    second = [2.0 * first[0], 2.0 * first[1], 8.0 * first[2], 8.0 * first[3]]
    write_two_tone(tmp_path, [first, second])
    expected = expected_iip3(TONE_LEVELS[0], *first)
    assert post.two_tone(tmp_path)["iip3_dbm"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("name, message", [("two_tone.dat", "not found"),
                                           ("two_tone.txt", "cannot read")])
def test_two_tone_rejects_missing_file(tmp_path, name, message):
    write_two_tone(tmp_path, [(20e-3, 10e-3, 100e-6, 40e-6)] * 2)
    (tmp_path / name).unlink()
    with pytest.raises(ValueError, match=message):
        post.two_tone(tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines + ["window 200e-9"], ":9:"),
    (lambda lines: [line.replace("= 1e-08", "= short") for line in lines], ":5:"),
    (lambda lines: [line for line in lines if not line.startswith("settle")], "missing settle"),
    (lambda lines: [line.replace("p1 = ", "p2 = ") for line in lines], "levels are not"),
], ids=["no equals", "word", "missing settle", "gap in levels"])
def test_two_tone_rejects_garbled_settings(tmp_path, change, message):
    lines = change(two_tone_lines())
    assert lines != two_tone_lines()
    write_two_tone(tmp_path, [(20e-3, 10e-3, 100e-6, 40e-6)] * 2, lines=lines)
    with pytest.raises(ValueError, match=message):
        post.two_tone(tmp_path)


def test_two_tone_rejects_short_record(tmp_path):
    write_two_tone(tmp_path, [(20e-3, 10e-3, 100e-6, 40e-6)] * 2, stop=1.8 * TONE_STEP)
    with pytest.raises(ValueError, match="window 1"):
        post.two_tone(tmp_path)


# enable bench

ENABLE_ON = 60e-9
ENABLE_SAMPLE = 5e-12


def write_enable(folder, step=0.27, tau=30e-9, stop=460e-9, ripple=5e-3, lines=None):
    # Hold the common mode at the supply, then let it fall exponentially, with an LO ripple
    lines = lines if lines is not None else [f"flo = {FLO:g}", f"ton = {ENABLE_ON:g}"]
    (folder / "enable.txt").write_text("\n".join(lines) + "\n")
    time = np.arange(round(stop / ENABLE_SAMPLE) + 1) * ENABLE_SAMPLE
    start = ENABLE_ON + 0.5e-9
    common = 1.2 - step * (1.0 - np.exp(-np.clip(time - start, 0.0, None) / tau))
    common += ripple * np.sin(2 * np.pi * 2 * FLO * time)
    write_record(folder / "enable.dat", time, common)


@pytest.mark.parametrize("tau", [20e-9, 40e-9])
def test_enable_settles_at_known_time(tmp_path, tau):
    # An exponential of step 0.27 V enters the 1 mV band at tau ln(270)
    write_enable(tmp_path, tau=tau, stop=900e-9)
    figures = post.enable(tmp_path)
    assert figures["settle_ns"] == pytest.approx(1e9 * tau * math.log(270.0), abs=0.6)
    assert figures["common_mode_v"] == pytest.approx(0.93, abs=2e-4)


def test_enable_ignores_ripple_of_lo(tmp_path):
    write_enable(tmp_path, ripple=20e-3)
    assert post.enable(tmp_path)["settle_ns"] == pytest.approx(30 * math.log(270.0), abs=0.6)


def test_enable_rejects_record_still_moving(tmp_path):
    write_enable(tmp_path, tau=150e-9)
    with pytest.raises(ValueError, match="not settled"):
        post.enable(tmp_path)


def test_enable_rejects_missing_or_garbled_input(tmp_path):
    write_enable(tmp_path)
    (tmp_path / "enable.dat").unlink()
    with pytest.raises(ValueError):
        post.enable(tmp_path)
    write_enable(tmp_path, lines=[f"flo = {FLO:g}", "ton = soon"])
    with pytest.raises(ValueError):
        post.enable(tmp_path)
    write_enable(tmp_path, lines=[f"flo = {FLO:g}"])
    with pytest.raises(ValueError):
        post.enable(tmp_path)
