"""Model comparison tests."""

import math
import re
import shutil
from pathlib import Path

import pytest

from henmo import modelcompare

CASES = Path(__file__).resolve().parent / "cases"
NOISE = CASES / "modelcompare_noise"
HEADER = Path("/tmp/header.spice")
INCLUDES = [Path("/tmp/cells.spice"), modelcompare.ROOT / "circuit" / "henmo.spice"]


def figures(**changes):
    values = {name: 1.0 for name in modelcompare.FIGURES}
    values.update(gain_fit_db=10.60, step_mv=1.494, offset_c32_mv=0.10, supply_c0_ma=1.100,
                  supply_c32_ma=1.128, supply_c63_ma=1.156, noise_db=11.7,
                  feedthrough_db=-60.0, settle_ns=243.0)
    values.update(changes)
    return values


# errors, model above and below

def test_errors_with_model_above():
    transistors = figures()
    model = figures(gain_fit_db=11.15, step_mv=1.598, offset_c32_mv=0.25, supply_c32_ma=1.156,
                    noise_db=12.7, feedthrough_db=-57.0, settle_ns=0.0)
    errors = modelcompare.compare(transistors, model)
    assert set(errors) == set(modelcompare.ERRORS)
    assert errors["error_gain_fit_db"] == pytest.approx(0.55, abs=1e-9)
    assert errors["error_step_pct"] == pytest.approx(100 * 0.104 / 1.494, rel=1e-9)
    assert errors["error_offset_mv"] == pytest.approx(0.15, abs=1e-9)
    assert errors["error_supply_c32_pct"] == pytest.approx(100 * 0.028 / 1.128, rel=1e-9)
    assert errors["error_supply_c0_pct"] == 0.0
    assert errors["error_noise_db"] == pytest.approx(1.0, abs=1e-9)
    assert errors["error_feedthrough_db"] == pytest.approx(3.0, abs=1e-9)
    assert errors["error_settle_pct"] == pytest.approx(100.0, rel=1e-9)


def test_errors_with_model_below():
    # Swap the two sides, so the relative errors take the other value as reference
    transistors = figures(gain_fit_db=11.15, step_mv=1.598, offset_c32_mv=0.25,
                          supply_c32_ma=1.156, noise_db=12.7, feedthrough_db=-57.0,
                          settle_ns=0.5)
    model = figures(settle_ns=0.25)
    errors = modelcompare.compare(transistors, model)
    assert errors["error_gain_fit_db"] == pytest.approx(0.55, abs=1e-9)
    assert errors["error_step_pct"] == pytest.approx(100 * 0.104 / 1.598, rel=1e-9)
    assert errors["error_offset_mv"] == pytest.approx(0.15, abs=1e-9)
    assert errors["error_supply_c32_pct"] == pytest.approx(100 * 0.028 / 1.156, rel=1e-9)
    assert errors["error_noise_db"] == pytest.approx(1.0, abs=1e-9)
    assert errors["error_feedthrough_db"] == pytest.approx(3.0, abs=1e-9)
    assert errors["error_settle_pct"] == pytest.approx(50.0, rel=1e-9)


def test_negative_step_keeps_a_positive_error():
    errors = modelcompare.compare(figures(step_mv=-1.5), figures(step_mv=-1.2))
    assert errors["error_step_pct"] == pytest.approx(20.0, rel=1e-9)


@pytest.mark.parametrize("side", ["transistors", "model"])
@pytest.mark.parametrize("value", [math.nan, math.inf, None, "1.0", True])
def test_value_that_is_not_finite_fails(side, value):
    sides = {"transistors": figures(), "model": figures()}
    sides[side]["supply_c63_ma"] = value
    with pytest.raises(ValueError, match="supply_c63_ma"):
        modelcompare.compare(sides["transistors"], sides["model"])


@pytest.mark.parametrize("side", ["transistors", "model"])
def test_missing_figure_fails(side):
    sides = {"transistors": figures(), "model": figures()}
    del sides[side]["noise_db"]
    with pytest.raises(ValueError, match="noise_db"):
        modelcompare.compare(sides["transistors"], sides["model"])


def test_zero_reference_fails():
    with pytest.raises(ValueError, match="settle_ns"):
        modelcompare.compare(figures(settle_ns=0.0), figures(settle_ns=10.0))


# IF levels record

LO = 2.4e9
START = 8e-9


def write_levels(folder):
    # Known levels under LO ripple, on a grid of 40 points a period over 12 whole periods
    folder.mkdir(parents=True, exist_ok=True)
    period = 1.0 / LO
    rows = []
    for index in range(12 * 40 + 1):
        time = START + index * period / 40
        phase = 2 * math.pi * LO * time
        offset = 1.5e-3 + 15e-3 * math.sin(phase) + 3e-3 * math.sin(2 * phase)
        common = 0.93 - 10e-3 * math.cos(phase)
        supply = 1.128e-3 + 0.2e-3 * math.sin(phase + 0.3)
        rows.append(f"{time:.10e} {offset:.10e} {common:.10e} {supply:.10e}\n")
    (folder / "levels.dat").write_text("".join(rows))
    (folder / "levels.txt").write_text(f"flo = {LO:.1E}\ncode = 32\nstart = {START:g}\n"
                                       f"stop = {START + 12 * period:g}\n")
    return folder


def test_levels_known_record(tmp_path):
    values = modelcompare.levels(write_levels(tmp_path / "levels"))
    assert values["code"] == 32
    assert values["offset_mv"] == pytest.approx(1.5, rel=1e-3)
    assert values["common_v"] == pytest.approx(0.93, rel=1e-4)
    assert values["supply_ma"] == pytest.approx(1.128, rel=1e-3)


def copy_levels(tmp_path):
    return write_levels(tmp_path / "levels")


def test_levels_garbled_record_fails(tmp_path):
    folder = copy_levels(tmp_path)
    lines = (folder / "levels.dat").read_text().splitlines()
    fields = lines[100].split()
    fields[3] = fields[3][:-1] + "x"
    lines[100] = " ".join(fields)
    (folder / "levels.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        modelcompare.levels(folder)


def test_levels_missing_record_fails(tmp_path):
    folder = copy_levels(tmp_path)
    (folder / "levels.dat").unlink()
    with pytest.raises(ValueError, match="not found"):
        modelcompare.levels(folder)


def test_levels_missing_setting_fails(tmp_path):
    folder = copy_levels(tmp_path)
    (folder / "levels.txt").write_text("flo = 2.4E+09\ncode = 32\nstart = 8e-09\n")
    with pytest.raises(ValueError, match="missing stop"):
        modelcompare.levels(folder)


def test_levels_short_window_fails(tmp_path):
    folder = copy_levels(tmp_path)
    (folder / "levels.txt").write_text("flo = 2.4E+09\ncode = 32\nstart = 8e-09\nstop = 1.2e-08\n")
    with pytest.raises(ValueError, match="LO periods"):
        modelcompare.levels(folder)


def test_levels_supply_into_vdd_fails(tmp_path):
    folder = copy_levels(tmp_path)
    rows = [line.split() for line in (folder / "levels.dat").read_text().splitlines()]
    text = "".join(f"{t} {o} {c} {-float(s):.10e}\n" for t, o, c, s in rows)
    (folder / "levels.dat").write_text(text)
    with pytest.raises(ValueError, match="does not flow from VDD"):
        modelcompare.levels(folder)


# model noise records

def test_model_noise_known_records():
    # per state: RF side (1 + 1 + 0.25 + 4)e-24 at two sidebands, source (1 + 1)e-24 at two,
    # both times (2/pi)^2 and 1000^2, and the load (2e-9)^2 high, (4e-9)^2 low at the IF
    # NF = 10 log10(25/8 + 2.5 pi^2/4) = 9.6818 dB
    assert modelcompare.model_noise(NOISE)["nf_dsb_db"] == pytest.approx(9.6818, abs=1e-3)


def test_model_load_noise_is_counted_at_the_if():
    _, totals = modelcompare.model_totals(NOISE / "noise_low_if.txt")
    assert totals["n.xload.load"] == pytest.approx(4e-9, rel=1e-9)
    assert totals["n.xdut.input"] == pytest.approx(1e-10, rel=1e-9)
    assert "n.xdut.nmix" not in totals


def copy_noise(tmp_path):
    folder = tmp_path / "noise"
    shutil.copytree(NOISE, folder)
    return folder


def edit(path, pattern, replacement):
    text = path.read_text()
    changed = re.sub(pattern, replacement, text, flags=re.MULTILINE)
    assert changed != text
    path.write_text(changed)


def test_model_without_noise_fails(tmp_path):
    folder = copy_noise(tmp_path)
    edit(folder / "noise_high_rf.txt", r"^onoise_n\.xdut\.nmix.*\n", "")
    edit(folder / "noise_high_rf.txt", r"^onoise_spectrum = .*$", "onoise_spectrum = 1.5e-12")
    with pytest.raises(ValueError, match="makes no noise"):
        modelcompare.model_noise(folder)


def test_model_unknown_noise_part_fails(tmp_path):
    folder = copy_noise(tmp_path)
    edit(folder / "noise_low_image.txt", r"nmix_load", "nmix_unnamed1")
    with pytest.raises(ValueError, match="unnamed1"):
        modelcompare.model_noise(folder)


def test_model_noise_part_given_twice_fails(tmp_path):
    folder = copy_noise(tmp_path)
    edit(folder / "noise_high_if.txt", r"^(onoise_n\.xdut\.nmix_load = .*)$",
         "\\1\nonoise_n.xdut.nmix_load = 3.0e-12")
    with pytest.raises(ValueError, match="more than one value"):
        modelcompare.model_noise(folder)


def test_model_noise_garbled_record_fails(tmp_path):
    folder = copy_noise(tmp_path)
    edit(folder / "noise_low_if.txt", r"nmix_load = .*$", "nmix_load = 4.0e-0x")
    with pytest.raises(ValueError, match="not a number"):
        modelcompare.model_noise(folder)


def test_model_noise_missing_record_fails(tmp_path):
    folder = copy_noise(tmp_path)
    (folder / "noise_high_image.txt").unlink()
    with pytest.raises(ValueError, match="cannot read"):
        modelcompare.model_noise(folder)


def test_model_noise_wrong_frequency_fails(tmp_path):
    folder = copy_noise(tmp_path)
    edit(folder / "noise.txt", r"^fif = .*$", "fif = 4E+07")
    with pytest.raises(ValueError, match="not 4e\\+07 Hz"):
        modelcompare.model_noise(folder)


# generated decks

def overrides(deck):
    # Values that the deck's own .param lines set after the stimulus, the last one winning
    lines = deck.splitlines()
    stimulus = [index for index, line in enumerate(lines)
                if line.startswith(".include") and line.endswith("bench/stimulus.inc")]
    assert len(stimulus) == 1
    values = {}
    for line in lines[stimulus[0] + 1:]:
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                values[name] = value
    return values


EXPECTED = {
    "gain_fit_db": {},
    "gain_f230_db": {"frf": "2.3e9"},
    "gain_f250_db": {"frf": "2.5e9"},
    "gain_lo020_db": {"vlo": "0.2"},
    "gain_lo050_db": {"vlo": "0.5"},
    "gain_p20_db": {"prf": "-20"},
    "gain_p14_db": {"prf": "-14"},
    "gain_iref18_db": {"iref": "18u"},
    "gain_iref22_db": {"iref": "22u"},
    "levels_c0": {"prf": "-300", "code": "0"},
    "levels_c32": {"prf": "-300", "code": "32"},
    "levels_c63": {"prf": "-300", "code": "63"},
}


@pytest.mark.parametrize("dut", ["henmo", "henmo_model"])
def test_decks_set_their_conditions(dut):
    runs = modelcompare.decks(HEADER, INCLUDES, dut)
    for name, expected in EXPECTED.items():
        assert overrides(runs[name][0]) == expected, name
    for name, (deck, _) in runs.items():
        assert f".include {HEADER}" in deck, name
        if name != "noise" or dut != "henmo":
            assert re.search(rf"^XDUT .* {dut}$", deck, re.MULTILINE), name


def test_stimulus_reference_is_a_parameter():
    text = modelcompare.STIMULUS.read_text()
    assert re.search(r"^\.param iref=20u$", text, re.MULTILINE)
    assert re.search(r"^IREF vdd iref \{iref\}$", text, re.MULTILINE)


def test_bench_decks_keep_their_own_settings():
    runs = modelcompare.decks(HEADER, INCLUDES, "henmo_model")
    feedthrough = runs["feedthrough"][0]
    assert ".param prf=-300" in feedthrough
    assert "circuit/henmo.spice" not in feedthrough.replace(str(INCLUDES[1]), "")
    enable = runs["enable"][0]
    assert "ton=60n" in enable and "VEN en_s 0 PWL" in enable


@pytest.mark.parametrize("dut", ["henmo", "henmo_model"])
def test_enable_deck_idles_the_lo(dut):
    enable = modelcompare.decks(HEADER, INCLUDES, dut)["enable"][0]
    assert re.search(r"^VLOP lop_s 0 0$", enable, re.MULTILINE)
    assert re.search(r"^VLON lon_s 0 0$", enable, re.MULTILINE)
    assert "PWL(0 0 10p" not in enable
    assert re.search(r"^tran 0.1n 460n 0 0.5n$", enable, re.MULTILINE)


def test_enable_deck_fails_when_the_bench_changes(monkeypatch):
    original = modelcompare.bench_deck
    monkeypatch.setattr(modelcompare, "bench_deck",
                        lambda *args, **keywords: original(*args, **keywords).replace(
                            "tran 5p 460n 0 5p", "tran 5p 500n 0 5p"))
    with pytest.raises(ValueError, match="0 lines match"):
        modelcompare.idle_enable_deck(HEADER, INCLUDES, "henmo")


def test_model_noise_deck_holds_the_quad_on_the_model():
    deck = modelcompare.decks(HEADER, INCLUDES, "henmo_model")["noise"][0]
    assert re.search(r"^VFLP xdut\.lopg 0 ", deck, re.MULTILINE)
    assert re.search(r"^VFLN xdut\.long 0 ", deck, re.MULTILINE)
    assert "noise v(isc) vrfp" in deck and "henmo_gm" not in deck


def test_transistor_noise_deck_is_the_bench():
    deck = modelcompare.decks(HEADER, INCLUDES, "henmo")["noise"][0]
    assert ".subckt henmo_gm" in deck
    assert "XBIAS vdd 0 iref en" in deck
    assert not re.search(r"^\.include (bench|circuit)/", deck, re.MULTILINE)
