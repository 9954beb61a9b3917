"""Trim bench helper tests."""

import pytest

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
