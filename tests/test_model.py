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

def write_lines(tmp_path, lines, name="record.txt"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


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


# LO drive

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




# LO-running records

F_LOW, F_CHECK = modelbench.F_LOW, modelbench.F_CHECK
TEST = modelbench.TEST_CURRENT


def window_time():
    return np.linspace(5e-9, 55e-9, 20001)


def side_z(resistance, capacitance, frequency):
    return resistance / (1.0 + 2j * math.pi * frequency * resistance * capacitance)


def test_phasor_gives_amplitude_and_phase():
    t = window_time()
    values = 0.2 + 3e-3 * np.cos(2 * np.pi * F_LOW * t + 0.4) + 1e-3 * np.sin(2 * np.pi * F_CHECK * t)
    assert model.phasor(t, values, F_LOW) == pytest.approx(3e-3 * complex(math.cos(0.4),
                                                                          math.sin(0.4)), rel=1e-6)
    assert model.phasor(t, values, F_CHECK) == pytest.approx(-1e-3j, rel=1e-6)


def test_phasor_rejects_part_period():
    t = np.linspace(5e-9, 40e-9, 14001)
    with pytest.raises(ValueError, match="whole number"):
        model.phasor(t, np.sin(2 * np.pi * F_LOW * t), F_LOW)


def difference_record(t, loads):
    # IFP minus IFN for TEST sin(w t) into IFP and its negative into IFN
    values = np.zeros_like(t)
    for frequency, z_side in loads.items():
        values += np.real(2.0 * z_side * (-1j * TEST) * np.exp(2j * np.pi * frequency * t))
    return values


@pytest.mark.parametrize("resistance, capacitance", [(953.0, 300e-15), (1200.0, 150e-15)])
def test_side_impedance_gives_load(resistance, capacitance):
    t = window_time()
    loads = {frequency: side_z(resistance, capacitance, frequency) for frequency in (F_LOW, F_CHECK)}
    record = difference_record(t, loads)
    for frequency in (F_LOW, F_CHECK):
        z_side = model.side_impedance(t, record, frequency, TEST)
        assert model.load(z_side, frequency) == pytest.approx((resistance, capacitance), rel=1e-4)


def test_side_impedance_rejects_swapped_sides():
    t = window_time()
    record = difference_record(t, {F_LOW: side_z(953.0, 300e-15, F_LOW)})
    with pytest.raises(ValueError, match="not a resistance"):
        model.load(model.side_impedance(t, -record, F_LOW, TEST), F_LOW)


# common mode, currents and supply

RL, RCM, LSB, VOS, IDC, IQ, VDD = 953.0, 1060.0, 1.5e-3, 0.1e-3, 265e-6, 560e-6, 1.2


def common(code):
    unit = LSB / RL
    return VDD - RCM * (IDC - ((31 + 63 - code) * unit + VOS / RL) / 2.0)


def supply(code):
    return 2.0 * IDC + code * LSB / RL + IQ + 20e-6


def test_common_resistance_from_slope():
    assert model.common_resistance(common(0), common(63), LSB, RL) == pytest.approx(RCM, rel=1e-9)


def test_common_resistance_halves_with_double_step():
    assert model.common_resistance(common(0), common(63), 2 * LSB, RL) == pytest.approx(
        RCM / 2, rel=1e-9)


def test_common_resistance_rejects_rising_common():
    with pytest.raises(ValueError, match="does not fall"):
        model.common_resistance(common(63), common(0), LSB, RL)


def test_quad_current_from_common_mode():
    assert model.quad_current(VDD, common(32), RCM, LSB, VOS, RL) == pytest.approx(IDC, rel=1e-9)


def test_quad_current_rejects_common_above_supply():
    with pytest.raises(ValueError, match="not positive"):
        model.quad_current(VDD, VDD + 0.5, RCM, LSB, VOS, RL)


def test_bias_current_from_supplies():
    supplies = {code: supply(code) for code in (0, 32, 63)}
    assert model.bias_current(supplies, IDC, LSB, RL, 20e-6) == pytest.approx(IQ, rel=1e-9)


def test_bias_current_counts_reference_once():
    supplies = {code: supply(code) for code in (0, 32, 63)}
    assert model.bias_current(supplies, IDC, LSB, RL, 0.0) == pytest.approx(IQ + 20e-6, rel=1e-9)


@pytest.mark.parametrize("supplies", [{}, {0: math.nan, 32: 1e-3, 63: 1e-3}, {0: 4e-4, 32: 4e-4}])
def test_bias_current_rejects_bad_supplies(supplies):
    with pytest.raises(ValueError):
        model.bias_current(supplies, IDC, LSB, RL, 20e-6)


# reference, enable, leakage and noise

@pytest.mark.parametrize("exponent", [0.5, 0.8, 1.0])
def test_reference_exponent_recovered(exponent):
    gm = [4e-3 * (current / 20e-6) ** exponent for current in (18e-6, 22e-6)]
    assert model.reference_exponent(*gm, 18e-6, 22e-6) == pytest.approx(exponent, rel=1e-9)


def test_reference_exponent_rejects_swapped_currents():
    with pytest.raises(ValueError, match="not above"):
        model.reference_exponent(3.8e-3, 4.2e-3, 22e-6, 18e-6)


def test_reference_exponent_rejects_falling_gm():
    with pytest.raises(ValueError, match="outside"):
        model.reference_exponent(4.2e-3, 3.8e-3, 18e-6, 22e-6)


@pytest.mark.parametrize("step", [0.3, -0.3])
def test_time_constant_from_settling(step):
    tau = 40e-9
    settle = tau * math.log(0.3 / 1e-3)
    assert model.time_constant(settle, step) == pytest.approx(tau, rel=1e-9)


@pytest.mark.parametrize("arguments", [(240e-9, 0.5e-3), (0.0, 0.3), (math.nan, 0.3)])
def test_time_constant_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        model.time_constant(*arguments)


def feedthrough_db(cft, rl, capacitance, frequency):
    omega = 2 * math.pi * frequency
    z_side = 1.0 / complex(1.0 / rl, omega * capacitance)
    return 20.0 * math.log10(2.0 * abs(z_side) * omega * cft)


def test_leakage_recovered():
    value = feedthrough_db(20e-18, 953.0, 1.3e-12, 2.4e9)
    assert model.leakage(value, 953.0, 1.3e-12, 2.4e9) == pytest.approx(20e-18, rel=1e-9)


def test_leakage_doubles_with_6db():
    low = model.leakage(-60.0, 953.0, 1.3e-12, 2.4e9)
    high = model.leakage(-60.0 + 20.0 * math.log10(2.0), 953.0, 1.3e-12, 2.4e9)
    assert high / low == pytest.approx(2.0, rel=1e-9)


def noise_db(current, floor=8.0, slope=2e21):
    return 10.0 * math.log10(floor + slope * current)


def test_noise_current_recovered():
    points = [(current, noise_db(current)) for current in (1e-22, 4e-22)]
    target = noise_db(2.5e-21)
    assert model.noise_current(target, *points) == pytest.approx(2.5e-21, rel=1e-9)


def test_noise_current_in_either_order():
    points = [(current, noise_db(current)) for current in (4e-22, 1e-22)]
    assert model.noise_current(noise_db(2.5e-21), *points) == pytest.approx(2.5e-21, rel=1e-9)


def test_noise_current_rejects_falling_figure():
    with pytest.raises(ValueError, match="does not rise"):
        model.noise_current(10.0, (1e-22, 9.5), (4e-22, 9.0))


# switch slope from the gains

def slope_errors(scales, best):
    # Errors that grow with the distance from best in log(scale), of both signs
    return [[math.log(scale / best), -0.5 * math.log(scale / best), 0.1] for scale in scales]


@pytest.mark.parametrize("best", [0.09, 0.14])
def test_best_scale_refines_minimum(best):
    scales = [0.06, 0.08, 0.1, 0.125, 0.16, 0.2]
    scale, inside = model.best_scale(scales, slope_errors(scales, best))
    assert inside
    assert scale == pytest.approx(best, rel=1e-6)


def test_best_scale_reports_edge():
    scales = [0.06, 0.08, 0.1]
    assert model.best_scale(scales, slope_errors(scales, 0.03)) == (0.06, False)
    assert model.best_scale(scales, slope_errors(scales, 0.3)) == (0.1, False)


@pytest.mark.parametrize("scales", [[0.1, 0.08, 0.06], [0.06, 0.08], [0.06, math.nan, 0.1]])
def test_best_scale_rejects_bad_grid(scales):
    with pytest.raises(ValueError):
        model.best_scale(scales, [[0.1], [0.2], [0.3]][:len(scales)])


# model fit from the bench records

FIT = {"rl": 953.0, "cl": 300e-15, "fp": 5.4e9, "vm": 0.16, "vs": 0.18, "xgm": 0.8}
GM_LOW = 6e-3
HOLD = 0.35
TRANSISTORS = {
    "step_mv": 1e3 * LSB, "offset_c32_mv": 1e3 * VOS,
    **{f"common_c{code}_v": common(code) for code in (0, 32, 63)},
    **{f"supply_c{code}_ma": 1e3 * supply(code) for code in (0, 32, 63)},
    "feedthrough_db": -50.0, "settle_ns": 240.0, "noise_db": 11.7,
}


def write_fit(folder, check_rl=FIT["rl"], check_cl=FIT["cl"], gm_rf=None):
    # Records of the running and RF decks for a card of known parameters
    t = window_time()
    loads = {F_LOW: side_z(FIT["rl"], FIT["cl"], F_LOW), F_CHECK: side_z(check_rl, check_cl, F_CHECK)}
    reference = np.full_like(t, 0.31)
    np.savetxt(folder / "running.dat", np.column_stack([t, difference_record(t, loads), reference]))
    write_lines(folder, ["start = 5e-9", f"current = {TEST!r}", "iref = 2e-05"], "running.txt")

    if gm_rf is None:
        gm_rf = GM_LOW / complex(1.0, modelbench.F_RF / FIT["fp"])
    rows = []
    for frequency, gm in ((F_LOW, complex(GM_LOW, 0.0)), (modelbench.F_RF, gm_rf)):
        admittance = complex(262e-6, 2 * math.pi * frequency * 112e-15)
        rows.append(f"{frequency:g} {gm.real!r} {gm.imag!r} {admittance.real!r} "
                    f"{admittance.imag!r} 0.48 0.02")
    write_lines(folder, rows, "rf.txt")
    write_lines(folder, [f"{current:g} {4e-3 * (current / 20e-6) ** FIT['xgm']!r} 0"
                         for current in modelbench.REFERENCES], "reference.txt")

    v = sweep()
    np.savetxt(folder / "sweep_gm.dat", np.column_stack([v, 1e-3 * np.tanh(v / FIT["vm"])]))
    share = 1e-4 * np.tanh(v / FIT["vs"])
    np.savetxt(folder / "sweep_high.dat", np.column_stack([v, 5e-4 + share]))
    np.savetxt(folder / "sweep_low.dat", np.column_stack([v, 5e-4 - share]))


def test_fit_gives_known_card(tmp_path):
    write_fit(tmp_path)
    parameters, extras = modelbench.fit(tmp_path, VDD, HOLD, TRANSISTORS)
    expected = {"rl": RL, "cl": FIT["cl"], "fp": FIT["fp"], "xgm": FIT["xgm"], "rcm": RCM,
                "idc": IDC, "iq": IQ, "lsb": LSB, "vos": VOS, "riref": 0.31 / 20e-6}
    for name, value in expected.items():
        assert parameters[name] == pytest.approx(value, rel=1e-4), name
    for name in ("vm", "vs"):
        assert parameters[name] == pytest.approx(FIT[name], rel=0.01), name
    assert parameters["tau"] == pytest.approx(240e-9 / math.log((VDD - common(32)) / 1e-3),
                                              rel=1e-9)
    assert parameters["cft"] == pytest.approx(
        model.leakage(-50.0, RL, FIT["cl"] + modelbench.NEXT_STAGE, 2.4e9), rel=1e-4)
    assert extras["gate_gain"] == pytest.approx(abs(0.48 + 0.02j), rel=1e-9)
    assert extras["gm_low"] == pytest.approx(GM_LOW, rel=1e-9)


@pytest.mark.parametrize("ratio", [1.0, 1.05])
def test_fit_rejects_pole_at_fallback(tmp_path, ratio):
    write_fit(tmp_path, gm_rf=complex(ratio * GM_LOW, 0.0))
    with pytest.raises(ValueError, match="no pole"):
        modelbench.fit(tmp_path, VDD, HOLD, TRANSISTORS)


@pytest.mark.parametrize("change", [{"check_rl": 1.12 * RL}, {"check_rl": 0.88 * RL},
                                    {"check_cl": 1.12 * FIT["cl"]}, {"check_cl": 0.88 * FIT["cl"]}],
                         ids=["resistance high", "resistance low", "capacitance high",
                              "capacitance low"])
def test_fit_rejects_load_unlike_at_100_mhz(tmp_path, change):
    write_fit(tmp_path, **change)
    with pytest.raises(ValueError, match="differs by more than"):
        modelbench.fit(tmp_path, VDD, HOLD, TRANSISTORS)


def test_fit_rejects_reversed_trim_step(tmp_path):
    write_fit(tmp_path)
    with pytest.raises(ValueError, match="trim step -1.5 mV"):
        modelbench.fit(tmp_path, VDD, HOLD, dict(TRANSISTORS, step_mv=-1e3 * LSB))


@pytest.mark.parametrize("name", sorted(set(TRANSISTORS) - {"noise_db"}))
def test_fit_rejects_missing_figure(tmp_path, name):
    write_fit(tmp_path)
    figures = dict(TRANSISTORS)
    del figures[name]
    with pytest.raises(ValueError, match=f"no {name}"):
        modelbench.fit(tmp_path, VDD, HOLD, figures)


@pytest.mark.parametrize("value", [math.nan, "low", None])
def test_fit_rejects_garbled_figure(tmp_path, value):
    write_fit(tmp_path)
    with pytest.raises(ValueError):
        modelbench.fit(tmp_path, VDD, HOLD, dict(TRANSISTORS, settle_ns=value))


@pytest.mark.parametrize("name", ["running.txt", "running.dat", "rf.txt", "reference.txt",
                                  "sweep_gm.dat", "sweep_high.dat"])
def test_fit_rejects_missing_record(tmp_path, name):
    write_fit(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ValueError):
        modelbench.fit(tmp_path, VDD, HOLD, TRANSISTORS)


@pytest.mark.parametrize("lines", [
    ["18e-06 4e-3 1e-4"],
    ["18e-06 4e-3 1e-4", "22e-06 4e-3"],
    ["18e-06 4e-3 1e-4", "22e-06 4e-3 1e-4", "2e-05 4e-3 1e-4"],
    ["18e-06 4e-3 1e-4", "22e-06 nan 1e-4"],
], ids=["missing", "short", "extra", "nan"])
def test_reference_rejects_garbled_file(tmp_path, lines):
    with pytest.raises(ValueError):
        modelbench.read_reference(write_lines(tmp_path, lines))


def test_running_rejects_missing_current(tmp_path):
    write_fit(tmp_path)
    write_lines(tmp_path, ["start = 5e-9", "iref = 2e-05"], "running.txt")
    with pytest.raises(ValueError, match="missing current"):
        modelbench.read_running(tmp_path)


@pytest.mark.parametrize("figures", [{}, {"noise_db": math.inf}, {"noise_db": "11.7 dB"}],
                         ids=["missing", "inf", "word"])
def test_figure_rejects_missing_or_garbled(figures):
    with pytest.raises(ValueError, match="noise_db"):
        modelbench.figure(figures, "noise_db")


# switch law

@pytest.mark.parametrize("u, share", [(0.0, 0.0), (0.1, 0.5 * math.sqrt(1 - 0.0625)),
                                      (-0.1, -0.5 * math.sqrt(1 - 0.0625)),
                                      (0.2 * math.sqrt(2.0), 1.0), (0.5, 1.0), (-0.5, -1.0)])
def test_steering_of_square_law_pair(u, share):
    assert model.steering(u, 0.2) == pytest.approx(share, abs=1e-12)


def test_steering_slope_is_one_over_scale():
    assert model.steering(1e-6, 0.2) / 1e-6 == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("scale", [0.0, -0.2, math.nan])
def test_steering_rejects_bad_scale(scale):
    with pytest.raises(ValueError):
        model.steering(0.1, scale)
