"""ngspice run and log tests."""

from pathlib import Path

import pytest

from henmo import spice

CASES = Path(__file__).resolve().parent / "cases"

# A transient with no solution after 1 ns, then an operating point that runs, so ngspice exits 0.
STOPPED_DECK = """transient with no solution after 1 ns
B1 out 0 V = time > 1n ? (v(out) > 0.5 ? 0 : 1) : 0
R1 out 0 1k
.control
save v(out)
tran 1p 5n
wrdata stop.dat v(out)
op
print v(out)
.endc
.end
"""


def case(name):
    return (CASES / name).read_text()


# check_log

def test_log_of_finished_tran_passes():
    spice.check_log(case("ngspice_finished_tran.log"))


def test_log_of_aborted_tran_fails():
    # ngspice 45 log of STOPPED_DECK
    with pytest.raises(RuntimeError, match="Timestep too small"):
        spice.check_log(case("ngspice_stopped_tran.log"))


@pytest.mark.parametrize("line", [
    "tran simulation(s) aborted",
    "Transient solution failed -",
    "Error: Transient op failed, timestep too small",
    "Error: no such vector v(ifp)",
    "run simulation interrupted",
])
def test_log_with_stop_line_fails(line):
    text = case("ngspice_finished_tran.log") + line + "\n"
    with pytest.raises(RuntimeError, match="ngspice failed"):
        spice.check_log(text)


def test_log_title_alone_passes():
    text = case("ngspice_finished_tran.log").replace(
        "Circuit: lo ripple into a diode", "Circuit: timestep too small")
    spice.check_log(text)


@pytest.mark.parametrize("text", ["", "\n\n", "Segmentation fault\n"],
                         ids=["empty", "blank", "crash"])
def test_log_without_circuit_fails(text):
    with pytest.raises(RuntimeError, match="not an ngspice log"):
        spice.check_log(text)


# run

def test_run_fails_on_aborted_tran(tmp_path):
    with pytest.raises(RuntimeError, match="Timestep too small"):
        spice.run(tmp_path, "stop", STOPPED_DECK)
    assert (tmp_path / "stop.dat").is_file()


def test_run_returns_log_of_finished_deck(tmp_path):
    deck = STOPPED_DECK.replace("time > 1n", "time > 10n")
    log = spice.run(tmp_path, "finish", deck)
    assert log == tmp_path / "finish.log"
    assert "v(out) = 0" in log.read_text()


def test_run_fails_on_exit_code(tmp_path):
    with pytest.raises(RuntimeError, match="code"):
        spice.run(tmp_path, "broken", "no analysis\nR1 a 0 1k\n.end\n")
