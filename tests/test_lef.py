"""LEF abstract writer tests."""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "lef.py"
spec = importlib.util.spec_from_file_location("lef", SCRIPT)
lef = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lef)

PINS = {"A": ("INPUT", "SIGNAL"), "VDD": ("INOUT", "POWER")}


def draw(tmp_path, shapes, labels, top="block"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for (layer, datatype), box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    for (layer, datatype), name, x, y in labels:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DText(name, x, y))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


def block(tmp_path, extra_shapes=(), extra_labels=()):
    # Outline 12.5 x 7.25 um: A on Metal2 at the left edge, VDD on Metal4 at the top, an inner Metal2 wire
    shapes = [
        ((8, 0), (0, 0, 12.5, 7.25)),
        ((10, 0), (0, 3.0, 2.0, 3.4)),
        ((10, 2), (0, 3.0, 0.5, 3.4)),
        ((50, 0), (4.0, 6.25, 9.0, 7.25)),
        ((50, 2), (4.0, 6.25, 9.0, 7.25)),
        ((10, 0), (5.0, 1.0, 9.0, 1.4)),
        *extra_shapes,
    ]
    labels = [((10, 25), "A", 0.25, 3.2), ((50, 25), "VDD", 6.5, 6.75), *extra_labels]
    return draw(tmp_path, shapes, labels)


def pin_section(text, name):
    match = re.search(rf"  PIN {name}\n(.*?)  END {name}\n", text, re.S)
    assert match, f"no PIN {name}"
    return match.group(1)


def obs_rects(text, layer):
    section = re.search(r"  OBS\n(.*?)  END\n", text, re.S).group(1)
    rects, current = [], None
    for line in section.splitlines():
        words = line.split()
        if words[0] == "LAYER":
            current = words[1]
        elif current == layer:
            rects.append(tuple(float(value) for value in words[1:5]))
    return rects


def test_size_and_pins(tmp_path):
    print("writing the LEF of a 12.5 x 7.25 um block with two pins")
    out = lef.write(block(tmp_path), tmp_path / "case.lef", attributes=PINS)
    text = out.read_text()
    assert "MACRO block" in text
    assert "  CLASS BLOCK ;" in text
    assert "  ORIGIN 0 0 ;" in text
    assert "  SIZE 12.500 BY 7.250 ;" in text

    a = pin_section(text, "A")
    assert "DIRECTION INPUT ;" in a and "USE SIGNAL ;" in a
    assert "LAYER Metal2 ;" in a
    assert "RECT 0.000 3.000 0.500 3.400 ;" in a
    assert "Metal4" not in a

    vdd = pin_section(text, "VDD")
    assert "DIRECTION INOUT ;" in vdd and "USE POWER ;" in vdd
    assert "LAYER Metal4 ;" in vdd
    assert "RECT 4.000 6.250 9.000 7.250 ;" in vdd


def test_obstructions_cover_metal_but_not_pins(tmp_path):
    print("checking that OBS covers every metal and leaves the pins open")
    text = lef.write(block(tmp_path), tmp_path / "case.lef", attributes=PINS).read_text()
    metal2 = db.Region()
    for rect in obs_rects(text, "Metal2"):
        metal2.insert(db.DBox(*rect).to_itype(0.001))
    wire = db.Region(db.DBox(5.0, 1.0, 9.0, 1.4).to_itype(0.001))
    lead = db.Region(db.DBox(0.5, 3.0, 2.0, 3.4).to_itype(0.001))
    pin = db.Region(db.DBox(0, 3.0, 0.5, 3.4).to_itype(0.001))
    assert (wire - metal2).is_empty()
    assert (lead - metal2).is_empty()
    assert (metal2 & pin).is_empty()
    assert obs_rects(text, "Metal1") == [(0.0, 0.0, 12.5, 7.25)]
    assert obs_rects(text, "Metal4") == []


def test_label_without_pin_shape_fails(tmp_path):
    print("a label with no pin shape under it must fail")
    path = block(tmp_path, extra_labels=[((10, 25), "B", 7.0, 1.2)])
    with pytest.raises(lef.LefError, match="label B .* no pin shape"):
        lef.write(path, tmp_path / "case.lef", attributes=PINS)


def test_pin_shape_without_label_fails(tmp_path):
    print("a pin shape with no label must fail")
    path = block(tmp_path, extra_shapes=[((10, 2), (5.0, 1.0, 6.0, 1.4))])
    with pytest.raises(lef.LefError, match="no label"):
        lef.write(path, tmp_path / "case.lef", attributes=PINS)


def test_unknown_layer_fails(tmp_path):
    print("a pin on a layer with no LEF name must fail")
    path = block(tmp_path, extra_shapes=[((99, 2), (1.0, 1.0, 2.0, 2.0))],
                 extra_labels=[((99, 25), "A", 1.5, 1.5)])
    with pytest.raises(lef.LefError, match="layer 99"):
        lef.write(path, tmp_path / "case.lef", attributes=PINS)


def test_missing_pin_fails(tmp_path):
    print("a pin of the table that the layout lacks must fail")
    with pytest.raises(lef.LefError, match="no pin shape for EN"):
        lef.write(block(tmp_path), tmp_path / "case.lef", attributes={**PINS, "EN": ("INPUT", "SIGNAL")})


def test_missing_and_garbled_gds_fail(tmp_path):
    print("a missing or garbled layout must fail from the command line")
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds"), str(tmp_path / "x.lef")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 10)
    result = subprocess.run([sys.executable, str(SCRIPT), str(garbled), str(tmp_path / "x.lef")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "x.lef").exists()
