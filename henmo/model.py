"""Mixer model parameters from transistor sweeps, and the figures read from model runs."""

import math

import numpy as np

from henmo import measure

# samples of one period for the fundamental of a static curve
PHASES = 2048


def _curve(v, current):
    v = np.asarray(v, dtype=float)
    current = np.asarray(current, dtype=float)
    if v.ndim != 1 or v.shape != current.shape or v.size < 5:
        raise ValueError("need at least five points, each with a value")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(current))):
        raise ValueError("sweep holds NaN or inf")
    if np.any(np.diff(v) <= 0.0):
        raise ValueError("sweep values must rise strictly")
    return v, current


def odd_part(v, current):
    # Keep what changes sign with v, so an offset of the sweep drops out
    v, current = _curve(v, current)
    reach = min(-v[0], v[-1])
    if not reach > 0.0:
        raise ValueError("sweep does not span zero")
    mirrored = np.interp(-v, v, current)
    return v, 0.5 * (current - mirrored), reach


def slope_at_zero(v, current):
    v, odd, reach = odd_part(v, current)
    step = np.min(np.diff(v))
    return float(np.interp(step, v, odd) / step)


def fundamental_gain(v, current, amplitude):
    # Drive the static curve with amplitude sin(theta) and keep the fundamental over the drive
    v, odd, reach = odd_part(v, current)
    if not 0.0 < amplitude <= reach:
        raise ValueError(f"amplitude {amplitude:g} outside the swept {reach:g}")
    theta = 2.0 * np.pi * np.arange(PHASES) / PHASES
    drive = amplitude * np.sin(theta)
    return float(2.0 * np.mean(np.interp(drive, v, odd) * np.sin(theta)) / amplitude)


def one_db_amplitude(v, current, compression_db=1.0):
    v, odd, reach = odd_part(v, current)
    small = slope_at_zero(v, current)
    if not abs(small) > 0.0:
        raise ValueError("no slope at zero")
    target = 10.0 ** (-compression_db / 20.0)

    def ratio(amplitude):
        return fundamental_gain(v, current, amplitude) / small

    # Bisect between a small drive and the sweep's reach
    low = 4.0 * np.min(np.diff(v))
    high = reach
    if ratio(low) < target:
        raise ValueError("already compressed at the smallest drive")
    if ratio(high) > target:
        raise ValueError(f"not compressed {compression_db:g} dB within the swept {reach:g}")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if ratio(middle) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def _tanh_one_db():
    x = np.linspace(-4.0, 4.0, 8001)
    return one_db_amplitude(x, np.tanh(x))


# 1 dB drive of tanh(v / vm), in units of vm (0.713)
TANH_ONE_DB = _tanh_one_db()


def scale_from_one_db(amplitude):
    if not (math.isfinite(amplitude) and amplitude > 0.0):
        raise ValueError(f"1 dB amplitude must be positive, got {amplitude!r}")
    return amplitude / TANH_ONE_DB


def switch_scale(u, share):
    # Fit share = a tanh(u / vs) by least squares over log(vs), a solved at each vs
    u, share = _curve(u, share)
    u, odd, reach = odd_part(u, share)
    end = np.interp(reach, u, odd)
    if not end > 0.0:
        raise ValueError("switch share does not rise with the LO")
    normal = odd / end
    keep = np.abs(u) <= reach

    def error(log_scale):
        shape = np.tanh(u[keep] / math.exp(log_scale))
        size = np.dot(shape, normal[keep]) / np.dot(shape, shape)
        return float(np.sum((size * shape - normal[keep]) ** 2))

    # Golden section between a tenth of a step and the reach
    low = math.log(0.1 * np.min(np.diff(u)))
    high = math.log(reach)
    golden = (math.sqrt(5.0) - 1.0) / 2.0
    first = high - golden * (high - low)
    second = low + golden * (high - low)
    for _ in range(100):
        if error(first) < error(second):
            high = second
        else:
            low = first
        first = high - golden * (high - low)
        second = low + golden * (high - low)
    scale = math.exp(0.5 * (low + high))

    # The sweep must reach the flat part, or the fit is a guess
    if math.tanh(reach / scale) < 0.99:
        raise ValueError("switch share does not flatten within the sweep")
    return scale


def pole_frequency(gm_low, gm_rf, f_rf):
    # One pole that takes gm from its low-frequency value to the one at f_rf
    for name, value in (("low-frequency gm", gm_low), ("RF gm", gm_rf), ("RF", f_rf)):
        if not (math.isfinite(value) and value > 0.0):
            raise ValueError(f"{name} must be positive, got {value!r}")
    ratio = gm_low / gm_rf
    if ratio <= 1.0:
        raise ValueError(f"RF gm {gm_rf:g} S is not below the low-frequency gm {gm_low:g} S, "
                         "so no pole fits")
    return f_rf / math.sqrt(ratio * ratio - 1.0)


def load(z_side, frequency):
    # One side's admittance is 1/RL + j w CL
    if not (math.isfinite(frequency) and frequency > 0.0):
        raise ValueError(f"frequency must be positive, got {frequency!r}")
    z_side = complex(z_side)
    if not (math.isfinite(z_side.real) and math.isfinite(z_side.imag)) or z_side == 0:
        raise ValueError(f"impedance {z_side!r} is not usable")
    admittance = 1.0 / z_side
    if not (admittance.real > 0.0 and admittance.imag >= 0.0):
        raise ValueError(f"load is not a resistance with a capacitance ({admittance!r})")
    return 1.0 / admittance.real, admittance.imag / (2.0 * math.pi * frequency)


def available_dbm(open_peak, source_ohm=100.0):
    # Available power of a source of open-circuit peak open_peak and resistance source_ohm
    if not (math.isfinite(open_peak) and open_peak > 0.0):
        raise ValueError(f"open-circuit peak must be positive, got {open_peak!r}")
    return 10.0 * math.log10(open_peak ** 2 / (8.0 * source_ohm) / 1e-3)


def open_peak(dbm, source_ohm=100.0):
    return math.sqrt(8.0 * source_ohm * 1e-3 * 10.0 ** (dbm / 10.0))


def iip3_dbm(tone_dbm, fundamentals, products):
    # Each third-order product against the fundamental beside it, the worse kept
    if len(fundamentals) != len(products) or not fundamentals:
        raise ValueError("need one product for each fundamental")
    values = []
    for fundamental, product in zip(fundamentals, products):
        if not (math.isfinite(fundamental) and fundamental > 0.0):
            raise ValueError(f"fundamental amplitude must be positive, got {fundamental!r}")
        if not (math.isfinite(product) and product > 0.0):
            raise ValueError(f"product amplitude must be positive, got {product!r}")
        if product >= fundamental:
            raise ValueError("third-order product not below its fundamental")
        values.append(tone_dbm + 10.0 * math.log10(fundamental / product))
    return min(values)


def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return value


def _positive(name, value):
    value = _finite(name, value)
    if not value > 0.0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


def phasor(time, values, frequency):
    # Complex amplitude P of the line at frequency, values = Re(P exp(j w t)), over whole periods
    time, values = measure._record(time, values, measure.MIN_SAMPLES)
    frequency = _positive("frequency", frequency)
    use_closed, _ = measure._whole_periods(time, frequency)
    product = values * np.exp(-2j * np.pi * frequency * time)
    if use_closed:
        mean = (np.sum(product) - 0.5 * (product[0] + product[-1])) / (time.size - 1)
    else:
        mean = np.mean(product)
    return complex(2.0 * mean)


def side_impedance(time, difference, frequency, current):
    # A test current current sin(w t) into IFP and its negative into IFN gives 2 Z_side of it
    current = _positive("test current", current)
    return phasor(time, difference, frequency) / (-2j * current)


def common_resistance(common_low, common_high, lsb, rl, codes=63):
    # Each code moves one unit (lsb / rl) from IFN's injection to the dump, so half of it leaves
    # the common mode
    slope = (_finite("common mode at code 0", common_low)
             - _finite("common mode at code 63", common_high)) / codes
    lsb = _positive("trim step", lsb)
    rl = _positive("differential load", rl)
    if not slope > 0.0:
        raise ValueError(f"IF common mode does not fall as the code rises ({1e3 * slope:.4g} mV "
                         "a code)")
    return 2.0 * rl * slope / lsb


def quad_current(vdd, common, rcm, lsb, vos, rl):
    # Quad sink of one side at code 32, where IFP takes 31 units and the offset, IFN 31 units
    rcm = _positive("common-mode load", rcm)
    rl = _positive("differential load", rl)
    injected = (62.0 * _finite("trim step", lsb) + _finite("offset", vos)) / (2.0 * rl)
    current = (_finite("supply voltage", vdd) - _finite("common mode", common)) / rcm + injected
    if not current > 0.0:
        raise ValueError(f"quad current {current!r} A is not positive")
    return current


def bias_current(supplies, idc, lsb, rl, reference):
    # Supply less both quad sinks, the dumped units and the reference, averaged over the codes
    if not supplies:
        raise ValueError("no supply currents")
    unit = _finite("trim step", lsb) / _positive("differential load", rl)
    rests = [_finite(f"supply at code {code}", supply) - 2.0 * _finite("quad current", idc)
             - code * unit - _finite("reference", reference)
             for code, supply in supplies.items()]
    current = float(np.mean(rests))
    if not current > 0.0:
        raise ValueError(f"bias current {current!r} A is not positive")
    return current


def reference_exponent(gm_low, gm_high, current_low, current_high):
    # gm in proportion to the reference current to the power returned
    for name, value in (("gm at the low reference", gm_low), ("gm at the high reference", gm_high),
                        ("low reference", current_low), ("high reference", current_high)):
        _positive(name, value)
    if not current_high > current_low:
        raise ValueError("the high reference current is not above the low one")
    exponent = math.log(gm_high / gm_low) / math.log(current_high / current_low)
    if not 0.0 < exponent <= 2.0:
        raise ValueError(f"gm follows the reference to the power {exponent:.3g}, "
                         "outside 0 to 2")
    return exponent


def time_constant(settle, step, tolerance=1e-3):
    # First-order settling reaches tolerance after tau ln(step / tolerance)
    settle = _positive("settling time", settle)
    step = abs(_finite("step", step))
    tolerance = _positive("tolerance", tolerance)
    if not step > tolerance:
        raise ValueError(f"step {step:g} is within the tolerance {tolerance:g}")
    return settle / math.log(step / tolerance)


def leakage(feedthrough_db, rl, capacitance, frequency):
    # Capacitance from the LO gates to the IF that gives the feedthrough into both sides' loads
    frequency = _positive("LO frequency", frequency)
    omega = 2.0 * math.pi * frequency
    z_side = 1.0 / complex(1.0 / _positive("load", rl), omega * _positive("capacitance",
                                                                           capacitance))
    ratio = 10.0 ** (_finite("feedthrough", feedthrough_db) / 20.0)
    return ratio / (2.0 * abs(z_side) * omega)


def noise_current(target_db, first, second):
    # Each point is (noise current, noise figure in dB); the factor is linear in the current
    target = 10.0 ** (_finite("target noise figure", target_db) / 10.0)
    (current_a, figure_a), (current_b, figure_b) = first, second
    factor_a = 10.0 ** (_finite("noise figure", figure_a) / 10.0)
    factor_b = 10.0 ** (_finite("noise figure", figure_b) / 10.0)
    current_a = _positive("noise current", current_a)
    current_b = _positive("noise current", current_b)
    if current_a == current_b or not (factor_b - factor_a) / (current_b - current_a) > 0.0:
        raise ValueError("noise figure does not rise with the input noise current")
    slope = (factor_b - factor_a) / (current_b - current_a)
    return (target - factor_a) / slope + current_a


def best_scale(scales, errors):
    # Scale with the least sum of squared errors, refined by a parabola in log(scale)
    scales = np.asarray(scales, dtype=float)
    cost = np.array([float(np.sum(np.square(np.asarray(row, dtype=float)))) for row in errors])
    if scales.ndim != 1 or scales.size < 3 or cost.size != scales.size:
        raise ValueError("need at least three scales, each with its errors")
    if not (np.all(np.isfinite(scales)) and np.all(np.isfinite(cost)) and np.all(scales > 0.0)):
        raise ValueError("scales or errors hold NaN, inf or a scale that is not positive")
    if np.any(np.diff(scales) <= 0.0):
        raise ValueError("scales must rise strictly")
    best = int(np.argmin(cost))
    if best in (0, scales.size - 1):
        return float(scales[best]), False
    x = np.log(scales[best - 1:best + 2])
    curve = np.polyfit(x, cost[best - 1:best + 2], 2)
    if not curve[0] > 0.0:
        return float(scales[best]), True
    return float(math.exp(min(max(-curve[1] / (2.0 * curve[0]), x[0]), x[2]))), True


def steering(u, vs):
    # Share steered by a square-law pair, whole at sqrt(2) vs, as in the model's switch
    x = _finite("LO voltage", u) / _positive("switch scale", vs)
    if abs(x) >= math.sqrt(2.0):
        return math.copysign(1.0, x)
    return x * math.sqrt(1.0 - 0.25 * x * x)
