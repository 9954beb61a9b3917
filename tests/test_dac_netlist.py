"""The DAC netlists against their writer."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("henmo_dac_writer", ROOT / "circuit" / "henmo_dac.py")
writer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(writer)


def test_committed_netlists_equal_the_writer():
    assert writer.OUTPUT.read_text() == writer.netlist("HENMO trim DAC bit sources", "henmo_dac")
    assert writer.STACK_COPY.read_text() == writer.merged("HENMO trim DAC for the stack benches",
                                                          "stack_dac")


def test_every_unit_is_its_own_device():
    text = writer.netlist("title", "henmo_dac")
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    drains = [fields[1] for fields in devices]
    assert [drains.count(f"CS{bit}") for bit in range(6)] == [1, 2, 4, 8, 16, 32]
    assert drains.count("CSR") == 31
    assert not any(field.startswith("m=") for fields in devices for field in fields)


def test_stack_copy_has_one_device_a_bit():
    text = writer.merged("title", "stack_dac")
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    counts = {fields[1]: fields[-1] for fields in devices}
    assert counts == {**{f"CS{bit}": f"m={2 ** bit}" for bit in range(6)}, "CSR": "m=31"}
    assert all(fields[2:5] == ["VBD", "VDD", "VDD"] for fields in devices)
