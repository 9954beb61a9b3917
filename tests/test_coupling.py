"""Mirror coupling check tests."""

import importlib.util
import io
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "coupling.py"
CASE = ROOT / "tests" / "cases" / "coupling_mirror.spice"
spec = importlib.util.spec_from_file_location("coupling", SCRIPT)
coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupling)

PAIRS = [("GP", "GN")]
CROSSES = [(("XP", "XN"), ("LP", "LN"))]


def variant(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "case.spice"
    path.write_text(text.replace(old, new))
    return path


def failures(path, pairs=PAIRS, crosses=CROSSES):
    return coupling.check(coupling.read_capacitance(path), pairs, crosses, out=io.StringIO())


# Known sums
def test_totals_and_ground():
    print("reading the hand-written case")
    table = coupling.read_capacitance(CASE)
    assert coupling.total(table, "GP") == pytest.approx(3.2)
    assert coupling.total(table, "GN") == pytest.approx(3.1)
    assert table["GN"]["VSS"] == pytest.approx(2.0)
    assert table["XN"]["LN"] == pytest.approx(0.06)
    assert "0" not in table


def test_matched_case_passes():
    assert failures(CASE) == []
    assert coupling.main([str(CASE), "--pair", "GP", "GN", "--cross", "XP", "XN", "LP", "LN"]) == 0


# Pair mismatch, either side larger, either order
@pytest.mark.parametrize("old, new", [("C9 LP LN 0.4f", "C9 LP LN 0.4f\nC10 GN VSS 0.7f"), ("C1 GP VSS 2f", "C1 GP VSS 2.6f")])
@pytest.mark.parametrize("pairs", [[("GP", "GN")], [("GN", "GP")]])
def test_pair_mismatch_fails(tmp_path, old, new, pairs):
    found = failures(variant(tmp_path, old, new), pairs, [])
    assert any("VSS" in failure for failure in found)
    assert any("total" in failure for failure in found)


def test_neighbour_compared_with_its_mirror(tmp_path):
    # GP to LP against GN to LN, not GN to LP, once LP and LN are known as mirrors
    assert failures(variant(tmp_path, "C4 GP LP 0.2f", "C4 GP LP 0.65f"), PAIRS, []) != []
    found = failures(variant(tmp_path, "C4 GP LP 0.2f", "C4 GP LN 0.55f"), PAIRS, CROSSES)
    assert found == ["GP/GN LN differ by +0.550 fF"]


# Aggressor mismatch, either side larger
@pytest.mark.parametrize("old, new", [("Cw7 LN XN 6e-17", "Cw7 LN XN 0.09f"), ("Cw6 LP XP 0.03f", "Cw6 LP XP 0.15f")])
def test_cross_mismatch_fails(tmp_path, old, new):
    found = failures(variant(tmp_path, old, new), [], CROSSES)
    assert len(found) == 1
    assert coupling.main([str(tmp_path / "case.spice"), "--pair", "GP", "GN",
                          "--cross", "XP", "XN", "LP", "LN"]) == 1


def test_cross_pairs_compared_crosswise(tmp_path):
    # XP into LN against XN into LP
    found = failures(variant(tmp_path, "C9 LP LN 0.4f", "C9 LP LN 0.4f\nC12 XP LN 0.08f"), [], CROSSES)
    assert found and "XP->LN" in found[0]


# Inputs that must fail
def test_missing_net_fails():
    with pytest.raises(coupling.NetlistError, match="NOPE"):
        failures(CASE, [("GP", "NOPE")], [])
    assert coupling.main([str(CASE), "--pair", "GP", "NOPE"]) == 2


def test_missing_file_fails(tmp_path):
    assert coupling.main([str(tmp_path / "absent.spice")]) == 2


@pytest.mark.parametrize("line", ["C13 GP\n", "C13 GP GN lots\n", "+ 1f\n"])
def test_garbled_input_fails(tmp_path, line):
    path = tmp_path / "garbled.spice"
    path.write_text(line + CASE.read_text() if line.startswith("+") else CASE.read_text() + line)
    if line.startswith("+"):
        path.write_text("+ 1f\n")
    with pytest.raises(coupling.NetlistError):
        coupling.read_capacitance(path)


def test_no_capacitors_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* empty\n.subckt mirror GP GN\n.ends\n")
    with pytest.raises(coupling.NetlistError):
        coupling.read_capacitance(path)
