"""I/Q trim bench tests."""

import pytest

from henmo import iqtrimbench
from henmo.trimbench import typical_corner


def offsets(code_i, code_q, null_i, null_q, step=1.5e-3):
    return [(code_i - null_i) * step, (code_q - null_q) * step + 0.4e-3]


def run_bench(monkeypatch, tmp_path, null_i, null_q, corner="tt", shift=0.0):
    # Replace the transistor runs with a pair whose offsets cross zero at known codes
    calls = []

    def fake(folder, header, netlist, label, code_i, code_q):
        calls.append((label, code_i, code_q))
        values = offsets(code_i, code_q, null_i, null_q)
        if label != "typical":
            values = [value + shift for value in values]
        return values

    header = tmp_path / "header.spice"
    header.write_text(".lib m.lib mos_ss_mismatch\n.lib m.lib res_wcs\n.lib m.lib cap_wcs\n"
                      ".temp -40\n.param vdd=1.08\n")
    monkeypatch.setattr(iqtrimbench, "offsets_at", fake)
    monkeypatch.setattr(iqtrimbench.spice, "write_spiceinit", lambda folder: None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    return calls


def figures(text):
    return {name.strip(): float(value) for name, _, value in
            (line.partition("=") for line in text.splitlines() if " = " in line)}


def test_limits_have_typical_corner():
    assert typical_corner(iqtrimbench.LIMITS)["name"] == "tt"


@pytest.mark.parametrize("null_i, null_q", [(20, 45), (45, 20)])
def test_each_channel_finds_its_own_code(monkeypatch, tmp_path, capsys, null_i, null_q):
    calls = run_bench(monkeypatch, tmp_path, null_i, null_q)
    assert iqtrimbench.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["code_i"] == null_i
    # Q's offset is 0.27 of a step above its null, so its null code is still the nearer
    assert values["code_q"] == null_q
    assert values["residual_i_mv"] == pytest.approx(0.0, abs=1e-9)
    assert values["residual_q_mv"] == pytest.approx(0.4)
    assert values["residual_mv"] == pytest.approx(0.4)
    # The I search holds Q at code 32, and the Q search holds I at its found code
    assert calls[0] == ("typical", 32, 32)
    assert any(call[1] != null_i for call in calls if call[2] == 32)
    assert all(call[1] == null_i for call in calls if call[2] != 32)


@pytest.mark.parametrize("shift, worse", [(0.9e-3, "q"), (-0.9e-3, "i")])
def test_held_offset_is_the_worse_channel(monkeypatch, tmp_path, capsys, shift, worse):
    run_bench(monkeypatch, tmp_path, 30, 40, corner="ss_cold", shift=shift)
    assert iqtrimbench.main() == 0
    values = figures(capsys.readouterr().out)
    held = {"i": abs(shift) * 1e3, "q": abs(0.4 + shift * 1e3)}
    assert values["held_i_mv"] == pytest.approx(held["i"])
    assert values["held_q_mv"] == pytest.approx(held["q"])
    assert values["held_mv"] == pytest.approx(held[worse])


def test_missing_header_fails(monkeypatch, tmp_path):
    run_bench(monkeypatch, tmp_path, 30, 40)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    with pytest.raises(OSError):
        iqtrimbench.main()
