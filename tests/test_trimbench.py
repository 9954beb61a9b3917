"""Trim bench helper tests."""

import re

import numpy as np
import pytest

from henmo import trimbench
from henmo.trimbench import read_flo, typical_corner, typical_header

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
TYPICAL = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}


def sample_header(mismatch="_mismatch"):
    return f"""* ss_cold sample 3
.lib {MODELS}/cornerMOSlv.lib mos_ss{mismatch}
.lib {MODELS}/cornerMOShv.lib mos_ss{mismatch}
.lib {MODELS}/cornerRES.lib res_wcs{mismatch}
.lib {MODELS}/cornerCAP.lib cap_wcs{mismatch}
.lib {MODELS}/cornerHBT.lib hbt_wcs{mismatch}
.lib {MODELS}/cornerDIO.lib dio_ss
.include {MODELS}/sg13g2_bondpad.lib
.option seed=3 method=gear reltol=1e-4
.temp -40
.param vdd=1.08
"""


def drop_line(header, start):
    return "".join(line for line in header.splitlines(True) if not line.startswith(start))


# typical_header

def test_header_moves_to_typical_corner():
    lines = typical_header(sample_header(), TYPICAL).splitlines()
    assert lines == [
        "* ss_cold sample 3",
        f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {MODELS}/cornerMOShv.lib mos_tt_mismatch",
        f".lib {MODELS}/cornerRES.lib res_typ_mismatch",
        f".lib {MODELS}/cornerCAP.lib cap_typ_mismatch",
        f".lib {MODELS}/cornerHBT.lib hbt_typ_mismatch",
        f".lib {MODELS}/cornerDIO.lib dio_tt",
        f".include {MODELS}/sg13g2_bondpad.lib",
        ".option seed=3 method=gear reltol=1e-4",
        ".temp 27",
        ".param vdd=1.2",
    ]


def test_header_nominal_run_keeps_no_mismatch():
    text = typical_header(sample_header(mismatch=""), TYPICAL)
    assert "_mismatch" not in text
    assert "cornerMOSlv.lib mos_tt\n" in text
    assert "cornerRES.lib res_typ\n" in text


@pytest.mark.parametrize("start", [".temp", ".param vdd", f".lib {MODELS}/cornerMOS"])
def test_header_rejects_missing_line(start):
    header = drop_line(sample_header(), start)
    assert header != sample_header()
    with pytest.raises(ValueError, match="header lacks"):
        typical_header(header, TYPICAL)


# typical_corner

def test_typical_corner_from_limits():
    corner = typical_corner()
    assert corner["name"] == "tt"
    assert corner["process"] == "tt"
    assert corner["vdd"] == 1.2
    assert corner["temp"] == 27


# read_flo

def test_flo_reads_echo(tmp_path):
    path = tmp_path / "typical_32.txt"
    path.write_text("flo = 2.4E+09\n")
    assert read_flo(path) == 2.4e9


@pytest.mark.parametrize("text", ["", "flo = \n", "flo\n", "lo = 2.4e9\n"])
def test_flo_rejects_empty_value(tmp_path, text):
    path = tmp_path / "typical_32.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_flo(path)


@pytest.mark.parametrize("value", ["0", "nan", "-2.4e9"])
def test_flo_rejects_unusable_frequency(tmp_path, value):
    path = tmp_path / "typical_32.txt"
    path.write_text(f"flo = {value}\n")
    with pytest.raises(ValueError):
        read_flo(path)


# offset_at

def fake_run(begin, end, offset):
    # Write the record and LO echo that the deck would leave, from begin to end
    def run(folder, name, text):
        assert f"tran 2p {trimbench.STOP} {trimbench.SETTLE} 2p" in text
        time = np.arange(round(begin / 2e-12), round(end / 2e-12) + 1) * 2e-12
        values = offset + 4e-3 * np.sin(2 * np.pi * 2.4e9 * time + 0.4)
        np.savetxt(folder / f"{name}.dat", np.column_stack([time, values]), fmt="%.12e")
        (folder / f"{name}.txt").write_text("flo = 2.400000000e+09\n")
        return folder / f"{name}.log"
    return run


@pytest.mark.parametrize("offset", [0.4e-3, -0.4e-3])
def test_offset_at_averages_deck_window(tmp_path, monkeypatch, offset):
    monkeypatch.setattr(trimbench.spice, "run", fake_run(8.0016666667e-9, 13e-9, offset))
    value = trimbench.offset_at(tmp_path, "header.spice", "netlist.spice", "typical", 32)
    assert value == pytest.approx(offset, abs=2e-6)


@pytest.mark.parametrize("begin, end, message", [(8e-9, 8.9e-9, "ends at"),
                                                  (9e-9, 13e-9, "starts at")],
                         ids=["short", "late"])
def test_offset_at_rejects_record_off_window(tmp_path, monkeypatch, begin, end, message):
    monkeypatch.setattr(trimbench.spice, "run", fake_run(begin, end, 0.4e-3))
    with pytest.raises(ValueError, match=message):
        trimbench.offset_at(tmp_path, "header.spice", "netlist.spice", "typical", 32)


def test_window_is_offset_bench_window():
    # The trim search averages what the offset bench averages, whole LO periods from 8 to 13 ns
    deck = (trimbench.ROOT / "bench" / "offset.sp").read_text()
    stimulus = (trimbench.ROOT / "bench" / "stimulus.inc").read_text()
    assert "tran 2p 13n 8n 2p" in deck and "from=8n to=13n" in deck
    assert (trimbench.SETTLE, trimbench.STOP) == (8e-9, 13e-9)
    flo = float(re.search(r"\bflo=([0-9.eE+-]+)", stimulus).group(1))
    assert (trimbench.STOP - trimbench.SETTLE) * flo == pytest.approx(trimbench.PERIODS, abs=1e-9)
