"""Mixer model parameters from transistor sweeps, and the figures read from model runs."""

import math

import numpy as np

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
