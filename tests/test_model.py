"""Model fit tests."""

import math

import numpy as np
import pytest

from henmo import model, modelbench

IM = 1e-3
VM = 0.16
ONE_DB = 10.0 ** (-1.0 / 20.0)


def sweep(start=-0.6, stop=0.6, step=0.005):
    return np.linspace(start, stop, round((stop - start) / step) + 1)


def tanh_curve(vm=VM, offset=0.0):
    v = sweep()
    return v, IM * np.tanh(v / vm) + offset


# transconductor compression

def test_tanh_slope_is_im_over_vm():
    assert model.slope_at_zero(*tanh_curve()) == pytest.approx(IM / VM, rel=0.01)


def test_tanh_one_db_is_0713_vm():
    assert model.one_db_amplitude(*tanh_curve()) == pytest.approx(0.713 * VM, rel=0.005)


def test_tanh_scale_recovered_from_one_db():
    amplitude = model.one_db_amplitude(*tanh_curve())
    assert model.scale_from_one_db(amplitude) == pytest.approx(VM, rel=0.01)


def test_offset_moves_neither_slope_nor_one_db():
    v, current = tanh_curve()
    _, shifted = tanh_curve(offset=3e-4)
    assert model.slope_at_zero(v, shifted) == pytest.approx(model.slope_at_zero(v, current),
                                                            rel=1e-9)
    assert model.one_db_amplitude(v, shifted) == pytest.approx(
        model.one_db_amplitude(v, current), rel=1e-9)


def test_double_vm_doubles_one_db():
    narrow = model.one_db_amplitude(*tanh_curve(VM))
    wide = model.one_db_amplitude(*tanh_curve(2.0 * VM))
    assert wide / narrow == pytest.approx(2.0, rel=0.01)


def test_inverted_curve_gives_same_one_db():
    v, current = tanh_curve()
    assert model.one_db_amplitude(v, -current) == pytest.approx(
        model.one_db_amplitude(v, current), rel=1e-9)


@pytest.mark.parametrize("a3", [2e-3, 5e-3])
def test_cubic_one_db_matches_closed_form(a3):
    a1 = 1e-3
    v = sweep()
    expected = math.sqrt((1.0 - ONE_DB) * a1 / (0.75 * a3))
    assert model.one_db_amplitude(v, a1 * v - a3 * v ** 3) == pytest.approx(expected, rel=0.005)


def test_cubic_fundamental_gain_matches_closed_form():
    a1, a3 = 1e-3, 5e-3
    v = sweep()
    assert model.fundamental_gain(v, a1 * v - a3 * v ** 3, 0.15) == pytest.approx(
        a1 - 0.75 * a3 * 0.15 ** 2, rel=0.002)


def test_tanh_one_db_constant():
    assert model.TANH_ONE_DB == pytest.approx(0.7127, abs=1e-3)


@pytest.mark.parametrize("amplitude", [0.0, -0.1, math.nan, math.inf])
def test_scale_rejects_bad_amplitude(amplitude):
    with pytest.raises(ValueError):
        model.scale_from_one_db(amplitude)


def test_fundamental_gain_rejects_drive_beyond_sweep():
    with pytest.raises(ValueError, match="outside"):
        model.fundamental_gain(*tanh_curve(), 0.7)


# switch

@pytest.mark.parametrize("vs", [0.08, 0.17])
def test_switch_scale_recovered(vs):
    u = sweep()
    assert model.switch_scale(u, np.tanh(u / vs)) == pytest.approx(vs, rel=0.01)


@pytest.mark.parametrize("vs", [0.08, 0.17])
def test_switch_scale_ignores_offset_and_size(vs):
    u = sweep()
    share = 1.3e-4 * np.tanh(u / vs) + 2e-5
    assert model.switch_scale(u, share) == pytest.approx(vs, rel=0.01)


def test_switch_scale_rejects_falling_share():
    u = sweep()
    with pytest.raises(ValueError, match="does not rise"):
        model.switch_scale(u, -1.3e-4 * np.tanh(u / 0.08))


# garbled sweeps

def reversed_sweep(v, current):
    return v[::-1], current[::-1]


def repeated_point(v, current):
    v = v.copy()
    v[100] = v[99]
    return v, current


def with_nan(v, current):
    current = current.copy()
    current[50] = math.nan
    return v, current


def four_points(v, current):
    pick = [0, 80, 160, 240]
    return v[pick], current[pick]


def positive_only(v, current):
    keep = v > 0.01
    return v[keep], current[keep]


@pytest.mark.parametrize("garble, message", [
    (reversed_sweep, "rise strictly"),
    (repeated_point, "rise strictly"),
    (with_nan, "NaN"),
    (four_points, "five points"),
    (positive_only, "span zero"),
])
@pytest.mark.parametrize("fit", [model.one_db_amplitude, model.switch_scale])
def test_fit_rejects_garbled_sweep(fit, garble, message):
    v = sweep()
    with pytest.raises(ValueError, match=message):
        fit(*garble(v, np.tanh(v / 0.1)))


def test_one_db_rejects_line_as_uncompressed():
    v = sweep()
    with pytest.raises(ValueError, match="not compressed"):
        model.one_db_amplitude(v, 1e-3 * v)


def test_switch_rejects_line_as_unflattened():
    v = sweep()
    with pytest.raises(ValueError, match="does not flatten"):
        model.switch_scale(v, 1e-3 * v)


def test_switch_rejects_share_bending_up():
    u = sweep()
    with pytest.raises(ValueError, match="does not flatten"):
        model.switch_scale(u, u ** 3)


# pole

def test_pole_recovered_from_rf_gm():
    gm_low, fp, f_rf = 5e-3, 3.1e9, 2.42e9
    gm_rf = gm_low / math.sqrt(1.0 + (f_rf / fp) ** 2)
    assert model.pole_frequency(gm_low, gm_rf, f_rf) == pytest.approx(fp, rel=1e-9)


@pytest.mark.parametrize("gm_rf", [5e-3, 5.2e-3])
def test_pole_rejects_fallback_without_roll_off(gm_rf):
    with pytest.raises(ValueError, match="no pole"):
        model.pole_frequency(5e-3, gm_rf, 2.42e9)


@pytest.mark.parametrize("arguments", [(0.0, 4e-3, 2.42e9), (5e-3, -4e-3, 2.42e9),
                                       (5e-3, 4e-3, 0.0), (5e-3, math.nan, 2.42e9)])
def test_pole_rejects_non_positive_input(arguments):
    with pytest.raises(ValueError):
        model.pole_frequency(*arguments)


# load

def test_load_gives_resistance_and_capacitance():
    resistance, capacitance, frequency = 2.2e3, 180e-15, 100e6
    z_side = resistance / (1.0 + 2j * math.pi * frequency * resistance * capacitance)
    fitted = model.load(z_side, frequency)
    assert fitted == pytest.approx((resistance, capacitance), rel=1e-9)


# The last is 1 kohm with an inductance, which no IF node has
@pytest.mark.parametrize("z_side", [-500 + 50j, 0j, complex(math.nan, 1.0),
                                    1.0 / complex(1e-3, -1e-4)])
def test_load_rejects_unusable_impedance(z_side):
    with pytest.raises(ValueError):
        model.load(z_side, 20e6)


# source power

def test_zero_dbm_into_100_ohm():
    assert model.open_peak(0.0) == pytest.approx(math.sqrt(0.8), rel=1e-12)
    assert model.available_dbm(math.sqrt(0.8)) == pytest.approx(0.0, abs=1e-12)


def test_double_peak_adds_6db():
    assert model.available_dbm(0.2) - model.available_dbm(0.1) == pytest.approx(
        20.0 * math.log10(2.0), abs=1e-12)


@pytest.mark.parametrize("dbm, ohm", [(-17.3, 100.0), (-40.0, 50.0), (5.0, 100.0)])
def test_power_and_peak_invert(dbm, ohm):
    assert model.available_dbm(model.open_peak(dbm, ohm), ohm) == pytest.approx(dbm, abs=1e-12)


@pytest.mark.parametrize("peak", [0.0, -0.1, math.nan])
def test_available_rejects_bad_peak(peak):
    with pytest.raises(ValueError):
        model.available_dbm(peak)


# IIP3

@pytest.mark.parametrize("products, expected", [
    ((1e-4, 1e-5), -30.0 + 10.0 * math.log10(200.0)),
    ((2e-5, 1e-4), -30.0 + 10.0 * math.log10(100.0)),
])
def test_iip3_keeps_worse_product(products, expected):
    assert model.iip3_dbm(-30.0, [2e-2, 1e-2], list(products)) == pytest.approx(expected,
                                                                               abs=1e-12)


@pytest.mark.parametrize("fundamentals, products", [
    ([1e-2, 1e-2], [1e-2, 1e-5]),
    ([1e-2, 1e-2], [1e-4, 2e-2]),
    ([0.0, 1e-2], [1e-4, 1e-5]),
    ([1e-2, 1e-2], [0.0, 1e-5]),
    ([1e-2, math.nan], [1e-4, 1e-5]),
    ([1e-2, 1e-2], [1e-4, math.nan]),
    ([1e-2, 1e-2], [1e-4]),
    ([], []),
])
def test_iip3_rejects_bad_amplitudes(fundamentals, products):
    with pytest.raises(ValueError):
        model.iip3_dbm(-30.0, fundamentals, products)


# model bench records

POINTS = {
    (0, "high"): [0.712, 0.704, 1.31e-3, 0.62, 0.45],
    (0, "low"): [0.708, 0.706, 1.30e-3, 0.62, 0.45],
    (32, "high"): [0.709, 0.708, 1.32e-3, 0.61, 0.46],
    (32, "low"): [0.707, 0.709, 1.32e-3, 0.61, 0.46],
    (63, "high"): [0.703, 0.713, 1.33e-3, 0.60, 0.47],
    (63, "low"): [0.702, 0.714, 1.34e-3, 0.60, 0.47],
}


def point_lines():
    return [f"{code} {state} " + " ".join(f"{value:g}" for value in values)
            for (code, state), values in POINTS.items()]


def write_lines(tmp_path, lines, name="record.txt"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_points_read_in_full(tmp_path):
    lines = point_lines()
    lines.insert(3, "")
    assert modelbench.read_points(write_lines(tmp_path, lines)) == POINTS


@pytest.mark.parametrize("change", [
    lambda lines: lines + [lines[2]],
    lambda lines: lines[:-1],
    lambda lines: [lines[0].replace("high", "middle")] + lines[1:],
    lambda lines: [lines[0] + " 0.1"] + lines[1:],
    lambda lines: [lines[0].rsplit(" ", 1)[0]] + lines[1:],
    lambda lines: [lines[0].replace("0.45", "nan")] + lines[1:],
    lambda lines: [lines[0].replace("0.45", "high")] + lines[1:],
    lambda lines: [lines[0].replace("0 high", "zero high")] + lines[1:],
    lambda lines: [],
], ids=["repeated", "missing", "unknown state", "extra field", "short field", "nan",
        "word", "code word", "empty"])
def test_points_reject_garbled_file(tmp_path, change):
    with pytest.raises(ValueError):
        modelbench.read_points(write_lines(tmp_path, change(point_lines())))


def test_points_reject_missing_file(tmp_path):
    with pytest.raises(ValueError):
        modelbench.read_points(tmp_path / "point.txt")


def test_complex_read_by_frequency(tmp_path):
    path = write_lines(tmp_path, ["2e+07 1500.5 -120.25", "1e+08 1400 -600"])
    assert modelbench.read_complex(path, 3) == {2e7: [1500.5 - 120.25j], 1e8: [1400 - 600j]}


def test_complex_reads_three_pairs(tmp_path):
    path = write_lines(tmp_path, ["2.42e+09 4e-3 -1e-3 1e-5 6e-4 0.48 0.02"])
    assert modelbench.read_complex(path, 7) == {
        2.42e9: [4e-3 - 1e-3j, 1e-5 + 6e-4j, 0.48 + 0.02j]}


@pytest.mark.parametrize("lines", [
    ["2e+07 1500 -120", "2e7 1400 -600"],
    ["2e+07 1500 -120", "1e+08 1400"],
    ["2e+07 1500 -120 7"],
    ["2e+07 1500 inf"],
    ["2e+07 1500 low"],
    ["twenty 1500 -120"],
], ids=["repeated", "short", "long", "inf", "word", "frequency word"])
def test_complex_rejects_garbled_file(tmp_path, lines):
    with pytest.raises(ValueError):
        modelbench.read_complex(write_lines(tmp_path, lines), 3)


def test_at_matches_rounded_frequency():
    values = {2e7: [1.0], 2.4200001e9: [2.0]}
    assert modelbench.at(values, 2.42e9, "rf.txt") == [2.0]
    assert modelbench.at(values, 20e6, "rf.txt") == [1.0]


def test_at_rejects_missing_frequency():
    with pytest.raises(ValueError, match="nothing at 1e"):
        modelbench.at({2e7: [1.0]}, 100e6, "impedance.txt")


# trim pins and LO drive

def pin_levels(code):
    levels = {}
    for line in modelbench.code_lines(code).splitlines():
        name, value = line.removeprefix("alter ").split(" dc = ")
        levels[name] = value
    return levels


def test_code_37_sets_bits_0_2_5():
    assert pin_levels(37) == {"vt0": "$supply", "vt1": "0", "vt2": "$supply",
                              "vt3": "0", "vt4": "0", "vt5": "$supply"}


@pytest.mark.parametrize("code, level", [(0, "0"), (63, "$supply")])
def test_code_ends_set_all_pins_alike(code, level):
    assert pin_levels(code) == {f"vt{bit}": level for bit in range(6)}


def test_lo_amplitude_read_from_stimulus(tmp_path, monkeypatch):
    stimulus = write_lines(tmp_path, ["* stimulus", ".param frf=2.42e9 vlo=0.42 flo=2.4e9"],
                           name="stimulus.inc")
    monkeypatch.setattr(modelbench, "STIMULUS", stimulus)
    assert modelbench.lo_amplitude() == pytest.approx(0.42)


@pytest.mark.parametrize("line", ["* .param vlo=0.42", ".param xvlo=0.42", ".param frf=2.42e9"])
def test_lo_amplitude_rejects_missing_default(tmp_path, monkeypatch, line):
    monkeypatch.setattr(modelbench, "STIMULUS", write_lines(tmp_path, [line], name="stimulus.inc"))
    with pytest.raises(ValueError, match="no vlo"):
        modelbench.lo_amplitude()


# model fit from the bench records

FIT = {"rl": 1020.0, "cl": 292e-15, "fp": 5.4e9, "vm": 0.16, "vs": 0.18, "vos": 0.3e-3,
       "lsb": 1.6e-3}
GM_LOW = 6e-3
SUPPLY = 1.2
HOLD = 0.35


def side_impedance(resistance, capacitance, frequency):
    return resistance / (1.0 + 2j * math.pi * frequency * resistance * capacitance)


def write_fit(folder, lsb=FIT["lsb"], gm_rf=None, check_rl=FIT["rl"], check_cl=FIT["cl"]):
    # Records of the point and RF decks for a card of known parameters
    lines = []
    for code in (0, 32, 63):
        offset = FIT["vos"] + lsb * (code - 32)
        for state in ("high", "low"):
            levels = (0.9 + offset / 2, 0.9 - offset / 2, 1.2e-3, 0.31, 0.45)
            lines.append(f"{code} {state} " + " ".join(repr(level) for level in levels))
    write_lines(folder, lines, "point.txt")

    rows = []
    for frequency, resistance, capacitance in ((modelbench.F_LOW, FIT["rl"], FIT["cl"]),
                                               (modelbench.F_CHECK, check_rl, check_cl)):
        z_side = side_impedance(resistance, capacitance, frequency)
        rows.append(f"{frequency:g} {z_side.real!r} {z_side.imag!r}")
    write_lines(folder, rows, "impedance.txt")

    if gm_rf is None:
        gm_rf = GM_LOW / complex(1.0, modelbench.F_RF / FIT["fp"])
    rows = []
    for frequency, gm in ((modelbench.F_LOW, complex(GM_LOW, 0.0)), (modelbench.F_RF, gm_rf)):
        admittance = complex(262e-6, 2 * math.pi * frequency * 112e-15)
        rows.append(f"{frequency:g} {gm.real!r} {gm.imag!r} {admittance.real!r} "
                    f"{admittance.imag!r} 0.48 0.02")
    write_lines(folder, rows, "rf.txt")

    v = sweep()
    np.savetxt(folder / "sweep_gm.dat", np.column_stack([v, 1e-3 * np.tanh(v / FIT["vm"])]))
    share = 1e-4 * np.tanh(v / FIT["vs"])
    np.savetxt(folder / "sweep_high.dat", np.column_stack([v, 5e-4 + share]))
    np.savetxt(folder / "sweep_low.dat", np.column_stack([v, 5e-4 - share]))


def test_fit_gives_known_card(tmp_path):
    write_fit(tmp_path)
    parameters, _, gate_gain = modelbench.fit(tmp_path, SUPPLY, HOLD)
    for name in ("rl", "cl", "fp", "vos", "lsb"):
        assert parameters[name] == pytest.approx(FIT[name], rel=1e-6), name
    for name in ("vm", "vs"):
        assert parameters[name] == pytest.approx(FIT[name], rel=0.01), name
    assert parameters["idc"] == pytest.approx(0.3 / FIT["rl"], rel=1e-6)
    assert gate_gain == pytest.approx(abs(0.48 + 0.02j), rel=1e-9)


@pytest.mark.parametrize("ratio", [1.0, 1.05])
def test_fit_rejects_pole_at_fallback(tmp_path, ratio):
    write_fit(tmp_path, gm_rf=complex(ratio * GM_LOW, 0.0))
    with pytest.raises(ValueError, match="no pole"):
        modelbench.fit(tmp_path, SUPPLY, HOLD)


@pytest.mark.parametrize("change", [{"check_rl": 1.12 * FIT["rl"]}, {"check_rl": 0.88 * FIT["rl"]},
                                    {"check_cl": 1.12 * FIT["cl"]}, {"check_cl": 0.88 * FIT["cl"]}],
                         ids=["resistance high", "resistance low", "capacitance high",
                              "capacitance low"])
def test_fit_rejects_load_unlike_at_100_mhz(tmp_path, change):
    write_fit(tmp_path, **change)
    with pytest.raises(ValueError, match="at 100 MHz"):
        modelbench.fit(tmp_path, SUPPLY, HOLD)


@pytest.mark.parametrize("change", [{"check_rl": 1.08 * FIT["rl"]}, {"check_cl": 0.92 * FIT["cl"]}],
                         ids=["resistance", "capacitance"])
def test_fit_keeps_load_within_10_percent(tmp_path, change):
    write_fit(tmp_path, **change)
    parameters, _, _ = modelbench.fit(tmp_path, SUPPLY, HOLD)
    assert (parameters["rl"], parameters["cl"]) == pytest.approx((FIT["rl"], FIT["cl"]), rel=1e-6)


def test_fit_rejects_reversed_trim_step(tmp_path):
    write_fit(tmp_path, lsb=-FIT["lsb"])
    with pytest.raises(ValueError, match="trim step -1.6 mV"):
        modelbench.fit(tmp_path, SUPPLY, HOLD)


@pytest.mark.parametrize("name", ["point.txt", "impedance.txt", "rf.txt", "sweep_gm.dat",
                                  "sweep_high.dat"])
def test_fit_rejects_missing_record(tmp_path, name):
    write_fit(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ValueError):
        modelbench.fit(tmp_path, SUPPLY, HOLD)
