"""Finger reduction tests."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "reduce.py"
spec = importlib.util.spec_from_file_location("reduce", SCRIPT)
reduce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce)

NETLIST = """* henmo_core, extracted by Magic
.subckt core A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.2p pd=1u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.5p pd=3u as=0.2p ps=1u w=2u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=0.2p pd=1u as=0.5p ps=3u w=4u l=0.13u pre_layout=0
X3 A VSS B VSS sg13_lv_nmos ad=0.2p pd=1u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X4 A G B VSS sg13_lv_nmos ad=0.2p pd=1u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X5 A B VSS rppd l=8u w=2u b=0
Cw0 A B 1.5e-16
.ends core
"""


def parameters(line):
    return dict(field.split("=") for field in line.split()[6:])


def reduced(text=NETLIST):
    lines, devices = reduce.reduce_lines(text.splitlines())
    return lines, devices


def test_parallel_fingers_merge_in_either_orientation():
    lines, devices = reduced()
    merged = next(line for line in lines if line.startswith("X0 "))
    values = parameters(merged)
    assert merged.split()[1:6] == ["A", "G", "B", "VSS", "sg13_lv_nmos"]
    assert values["w"] == "8u"
    assert values["ng"] == "3"
    # X1 is flipped, so its drain area belongs on the source side
    assert reduce.number(values["ad"]) == pytest.approx(0.6e-12)
    assert reduce.number(values["as"]) == pytest.approx(1.5e-12)
    assert reduce.number(values["pd"]) == pytest.approx(3e-6)
    assert reduce.number(values["ps"]) == pytest.approx(9e-6)
    assert devices == 3


def test_other_gate_or_length_stays_apart():
    lines, _ = reduced()
    names = [line.split()[0] for line in lines if line.startswith("X")]
    assert names == ["X0", "X3", "X4", "X5"]
    assert parameters(next(line for line in lines if line.startswith("X4 ")))["l"] == "0.5u"


def test_passive_lines_pass_through():
    lines, _ = reduced()
    assert "X5 A B VSS rppd l=8u w=2u b=0" in lines
    assert "Cw0 A B 1.5e-16" in lines
    assert lines[0] == "* henmo_core, extracted by Magic"
    assert lines[-1] == ".ends core"


def test_existing_fingers_are_counted():
    text = NETLIST.replace("w=4u l=0.13u", "w=4u ng=2 l=0.13u")
    lines, _ = reduced(text)
    assert parameters(next(line for line in lines if line.startswith("X0 ")))["ng"] == "4"


@pytest.mark.parametrize("old, new", [
    ("w=2u l=0.5u", "l=0.5u"),
    ("w=2u l=0.5u", "w=2u l=0.5u m=2"),
    ("w=2u l=0.5u", "w=2x l=0.5u"),
    ("X3 A VSS B VSS", "X3 A VSS B"),
])
def test_garbled_device_fails(old, new):
    with pytest.raises(ValueError):
        reduced(NETLIST.replace(old, new))


def test_main_writes_reduced_netlist(tmp_path, capsys):
    source = tmp_path / "core.spice"
    source.write_text(NETLIST)
    target = tmp_path / "core.reduced.spice"
    assert reduce.main([str(source), str(target)]) == 0
    text = target.read_text()
    assert text.startswith("* written by layout/reduce.py from core.spice: 5 MOS fingers as 3 devices")
    assert "5 MOS fingers into 3 devices" in capsys.readouterr().out


def test_main_rejects_missing_file(tmp_path):
    assert reduce.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 2


def test_main_rejects_text_without_subcircuit(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text("just some words\n")
    assert reduce.main([str(source), str(tmp_path / "out.spice")]) == 2
    assert not (tmp_path / "out.spice").exists()
