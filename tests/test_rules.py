"""Layout rule script tests."""

import importlib.util
import math
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV = rules.ACTIV
PSD = rules.PSD
NWELL = rules.NWELL
M1 = rules.METALS["Metal1"]
M2 = rules.METALS["Metal2"]
TM2 = rules.METALS["TopMetal2"]


def write(tmp_path, shapes, name="case.gds", top="henmo_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, (left, bottom, right, top_edge) in shapes:
        box = db.DBox(left, bottom, right, top_edge)
        cell.shapes(layout.layer(*layer)).insert(box)
    path = tmp_path / name
    layout.write(str(path))
    return path


def tie(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)), (PSD, (left, bottom, right, top))]


def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


def lines(layer, width, space, run, x=0.0, y=0.0):
    return [(layer, (x, y, x + width, y + run)),
            (layer, (x + width + space, y, x + 2 * width + space, y + run))]


def latchup(tmp_path, shapes):
    return rules.latchup(*rules.load(write(tmp_path, shapes)))


def spaces(tmp_path, shapes):
    results = rules.wide_spaces(*rules.load(write(tmp_path, shapes)))
    return {result.rule.name: result for result in results}


# LU.b

@pytest.mark.parametrize("far, passed", [(20.0, True), (22.0, False)])
def test_latchup_far_edge(tmp_path, far, passed):
    result = latchup(tmp_path, tie(0, 0, 1, 10) + nplus(3, 2, far, 8))
    assert result.areas == 1 and result.ties == 1
    assert far - 1 <= result.distance <= far - 1 + 0.02
    assert result.passed is passed


def test_latchup_far_corner(tmp_path):
    # The near corner is 12.7 um and the centre 19.8 um away, the far corner 26.9 um
    result = latchup(tmp_path, tie(0, 0, 1, 1) + nplus(10, 10, 20, 20))
    expected = math.hypot(19, 19)
    assert expected <= result.distance <= expected + 0.02
    assert not result.passed
    assert result.location[0] > 19 and result.location[1] > 19


@pytest.mark.parametrize("order", [(12.0, 17.0), (17.0, 12.0)])
def test_latchup_picks_farthest_area(tmp_path, order):
    shapes = tie(0, 0, 1, 40) + nplus(3, 2, 1 + order[0], 8) + nplus(3, 20, 1 + order[1], 26)
    result = latchup(tmp_path, shapes)
    assert result.areas == 2
    assert 17.0 <= result.distance <= 17.02


def test_latchup_ignores_nwell_and_blocked_activ(tmp_path):
    # A pSD Activ in NWell is no tie, and Activ in NWell or under nSD block is no N+ area
    shapes = tie(0, 0, 1, 10) + nplus(3, 2, 20, 8)
    shapes += tie(21, 2, 22, 8) + [(NWELL, (20.5, 0, 60, 10))]
    shapes += nplus(40, 2, 50, 8)
    shapes += nplus(-80, 2, -70, 8) + [(rules.NSD_BLOCK, (-81, 0, -69, 10))]
    result = latchup(tmp_path, shapes)
    assert result.areas == 1 and result.ties == 1
    assert 19.0 <= result.distance <= 19.02


def test_latchup_ring_tie(tmp_path):
    ring = tie(0, 0, 30, 1) + tie(0, 29, 30, 30) + tie(0, 0, 1, 30) + tie(29, 0, 30, 30)
    result = latchup(tmp_path, ring + nplus(3, 3, 27, 27))
    assert 14.0 <= result.distance <= 14.02


def test_latchup_without_tie_fails(tmp_path, capsys):
    path = write(tmp_path, nplus(0, 0, 5, 5) + lines(M1, 0.5, 0.5, 2))
    result = rules.latchup(*rules.load(path))
    assert result.areas == 1 and result.ties == 0
    assert result.distance is None and not result.passed
    assert rules.main([str(path)]) == 1
    assert "no substrate tie" in capsys.readouterr().out


def test_latchup_without_nplus_is_an_error(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0, 1, 1) + lines(M1, 0.5, 0.5, 2))
    result = rules.latchup(*rules.load(path))
    assert result.areas == 0 and result.distance is None
    assert rules.main([str(path)]) == 2
    output = capsys.readouterr().out
    assert "nothing to measure" in output
    assert "lu_b_max_um = none" in output


def test_pmos_only_cell_without_nplus_passes(tmp_path, capsys):
    path = write(tmp_path, lines(M1, 0.5, 0.5, 2))
    assert rules.main([str(path), "--pmos-only"]) == 0
    assert "PMOS only, nothing to measure" in capsys.readouterr().out


def test_pmos_only_cell_with_nplus_fails(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0, 1, 1) + nplus(3, 3, 5, 5))
    assert rules.main([str(path), "--pmos-only"]) == 1
    assert "given as PMOS only" in capsys.readouterr().out


# Space beside wide lines

@pytest.mark.parametrize("space, passed", [(0.21, False), (0.22, True), (0.23, True)])
def test_metal1_wide_space(tmp_path, space, passed):
    result = spaces(tmp_path, lines(M1, 0.5, space, 2.0))["M1.e"]
    assert result.wide
    assert result.space == pytest.approx(space, abs=1e-6)
    assert result.passed is passed


def test_metal1_short_run_is_not_checked(tmp_path):
    result = spaces(tmp_path, lines(M1, 0.5, 0.21, 0.9))["M1.e"]
    assert result.wide and result.space is None and result.passed


@pytest.mark.parametrize("width, wide", [(0.28, False), (0.30, False), (0.32, True)])
def test_metal1_width_is_strict(tmp_path, width, wide):
    result = spaces(tmp_path, lines(M1, width, 0.20, 2.0))["M1.e"]
    assert result.wide is wide
    assert result.passed is not wide


def test_metal1_narrow_neighbour_of_wide_line(tmp_path):
    shapes = [(M1, (0, 0, 0.5, 2)), (M1, (0.7, 0, 0.86, 2))]
    result = spaces(tmp_path, shapes)["M1.e"]
    assert result.space == pytest.approx(0.20, abs=1e-6) and not result.passed


@pytest.mark.parametrize("space, passed", [(0.23, False), (0.25, True)])
def test_metal2_wide_space(tmp_path, space, passed):
    results = spaces(tmp_path, lines(M2, 0.5, space, 2.0))
    assert results["M2.e"].space == pytest.approx(space, abs=1e-6)
    assert results["M2.e"].passed is passed
    assert not results["M2.f"].wide
    assert not results["M3.e"].wide and not results["M1.e"].wide


@pytest.mark.parametrize("space, passed", [(0.55, False), (0.65, True)])
def test_metal2_very_wide_space(tmp_path, space, passed):
    results = spaces(tmp_path, lines(M2, 11.0, space, 12.0))
    assert results["M2.f"].space == pytest.approx(space, abs=1e-6)
    assert results["M2.f"].passed is passed
    assert results["M2.e"].passed


@pytest.mark.parametrize("space, run, passed", [(4.5, 60, False), (5.5, 60, True), (4.5, 40, True)])
def test_topmetal2_wide_space(tmp_path, space, run, passed):
    result = spaces(tmp_path, lines(TM2, 6.0, space, run))["TM2.bR"]
    assert result.wide
    assert result.passed is passed
    if run > 50:
        assert result.space == pytest.approx(space, abs=1e-6)


def test_topmetal2_inductor_is_not_wide(tmp_path):
    shapes = lines(TM2, 6.0, 4.5, 60) + [(rules.IND, (-1, -1, 18, 61))]
    result = spaces(tmp_path, shapes)["TM2.bR"]
    assert not result.wide and result.passed


@pytest.mark.parametrize("order", [(0.25, 0.23), (0.23, 0.25)])
def test_wide_space_picks_least_on_layer(tmp_path, order):
    shapes = lines(M1, 0.5, order[0], 2.0) + lines(M1, 0.5, order[1], 2.0, x=5.0)
    result = spaces(tmp_path, shapes)["M1.e"]
    assert result.space == pytest.approx(0.23, abs=1e-6)
    assert result.location[0] < 5.0 if order[0] == 0.23 else result.location[0] > 5.0


@pytest.mark.parametrize("metal1, metal2, layer", [(0.23, 0.30, "Metal1"), (0.30, 0.25, "Metal2")])
def test_wide_space_picks_worst_layer(tmp_path, metal1, metal2, layer):
    shapes = lines(M1, 0.5, metal1, 2.0) + lines(M2, 0.5, metal2, 2.0)
    least = rules.worst(spaces(tmp_path, shapes).values())
    assert least.rule.layer == layer
    assert least.space == pytest.approx(min(metal1, metal2), abs=1e-6)


def test_wide_space_ranks_against_requirement(tmp_path):
    # The Metal1 space is the smaller figure but the Metal2 one breaks its 0.6 um rule
    shapes = lines(M1, 0.5, 0.25, 2.0) + lines(M2, 11.0, 0.55, 12.0, x=10.0)
    least = rules.worst(spaces(tmp_path, shapes).values())
    assert least.rule.name == "M2.f"
    assert least.space == pytest.approx(0.55, abs=1e-6) and not least.passed


def test_report_names_layers_without_wide_lines(tmp_path, capsys):
    shapes = tie(0, 0, 1, 10) + nplus(3, 2, 10, 8) + lines(M2, 0.5, 0.25, 2.0)
    assert rules.main([str(write(tmp_path, shapes))]) == 0
    output = capsys.readouterr().out
    assert "lu_b_max_um = 9.0" in output
    assert "wide_space_min_um = 0.250 (Metal2, M2.e, needs 0.240)" in output
    assert "M3.e    Metal3     no line wider than 0.39 um" in output
    assert "layout rules: PASS" in output


def test_report_fails_broken_rule(tmp_path, capsys):
    shapes = tie(0, 0, 1, 10) + nplus(3, 2, 10, 8) + lines(M1, 0.5, 0.21, 2.0)
    assert rules.main([str(write(tmp_path, shapes))]) == 1
    output = capsys.readouterr().out
    assert "wide_space_min_um = 0.210 (Metal1, M1.e, needs 0.220)" in output
    assert "layout rules: FAIL (wide-line space)" in output


# Unusable input

def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RulesError, match="not found"):
        rules.load(tmp_path / "absent.gds")
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "file not found" in run.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(rules.RulesError, match="cannot read"):
        rules.load(path)
    assert rules.main([str(path)]) == 2


def test_missing_top_cell_fails(tmp_path):
    path = write(tmp_path, tie(0, 0, 1, 1), top="other")
    with pytest.raises(rules.RulesError, match="no cell named henmo_core"):
        rules.load(path)
    assert rules.main([str(path), "--top", "missing_core"]) == 2


def test_empty_layout_fails(tmp_path):
    path = write(tmp_path, [])
    with pytest.raises(rules.RulesError, match="empty"):
        rules.load(path)
    assert rules.main([str(path)]) == 2
