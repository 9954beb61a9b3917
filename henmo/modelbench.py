"""Mixer model fit and comparison bench."""

import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from henmo import measure, model, modelcompare, post, spice

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "henmo_mixer.osdi"
STIMULUS = ROOT / "bench" / "stimulus.inc"
TONE = ROOT / "bench" / "tone.inc"
MODEL = ROOT / "model" / "henmo_model.spice"
WORKERS = 3

# fit points
F_LOW = 20e6
F_RF = 2.42e9
F_CHECK = 100e6
# share by which the load at F_CHECK may differ from the fitted one
LOAD_TOLERANCE = 0.1
# differential test current at the IF with the LO running, peak a side
TEST_CURRENT = 10e-6
RUN_START = 5e-9
RUN_STOP = 55e-9
# reference currents of the gm's dependence
REFERENCES = (18e-6, 22e-6)
NOMINAL_REFERENCE = 20e-6
# switch slopes tried against the transient gains, as shares of the static one
SWITCH_SHARES = tuple(0.6 * 1.15 ** step for step in range(10))
LO_AMPLITUDES = {"gain_lo020_db": 0.2, "gain_fit_db": None, "gain_lo050_db": 0.5}
# input noise currents of the two model noise runs, A^2/Hz
NOISE_TRIALS = (1e-22, 4e-22)
# next stage on each IF side in the benches
NEXT_STAGE = 1e-12
LO_FREQUENCY = 2.4e9
SWEEP = 0.6
SWEEP_STEP = 0.005
OFFSET = 0.01

# model staircase, available power per window, the first as the small-signal reference
P1DB_LEVELS = [-40, -25, -22, -20, -18, -17, -16, -15, -14, -13, -12, -11, -10, -9, -8,
               -7, -6, -5]
STEP = 60e-9
SETTLE = 10e-9

# two tones 5 MHz apart, so each product lies beside its fundamental at the IF
TONES = (2.440e9, 2.445e9)
TONE_LEVELS = [-35, -30]
WINDOW = 200e-9

CARD = """\
.model henmo_fit henmo_mixer
+ im={im:.6g} vm={vm:.6g} fp={fp:.6g} vs={vs:.6g} xgm={xgm:.6g}
+ rl={rl:.6g} rcm={rcm:.6g} cl={cl:.6g} idc={idc:.6g} iq={iq:.6g}
+ lsb={lsb:.6g} vos={vos:.6g}
+ cin={cin:.6g} gin={gin:.6g} riref={riref:.6g}
+ cft={cft:.6g} inoise={inoise:.6g} tau={tau:.6g}
"""

FIXTURE = """\
* supply, reference and enable
VDD vdd 0 {{vdd}}
IREF vdd iref 20u
VEN en_s 0 {{vdd}}
REN en_s en 1k

* trim pins through 1 kohm, code 32
VT5 t5_s 0 {{vdd}}
VT4 t4_s 0 0
VT3 t3_s 0 0
VT2 t2_s 0 0
VT1 t1_s 0 0
VT0 t0_s 0 0
RT5 t5_s t5 1k
RT4 t4_s t4 1k
RT3 t3_s t3 1k
RT2 t2_s t2 1k
RT1 t1_s t1 1k
RT0 t0_s t0 1k

* rf pins, 50 ohm a side
VRFP rfp_s 0 DC 0 AC {rf_ac}
VRFN rfn_s 0 DC 0 AC {rf_ac} 180
RRFP rfp_s rfp 50
RRFN rfn_s rfn 50

* lo pins idle, 50 ohm a side
RLOP lop 0 50
RLON lon 0 50

* listed blocks, the pair gates reached through series sources
XBIAS vdd 0 iref en rfp rfn lop lon rfpg_b rfng_b lopg_b long_b vbn vbp vbd dref henmo_bias
EGP rfpg rfpg_b vd 0 0.5
EGN rfng rfng_b vd 0 -0.5
VD vd 0 0
XCORE vdd 0 rfpg rfng lopg long ifp ifn vbn vbp dref t5 t4 t3 t2 t1 t0 cs5 cs4 cs3 cs2 cs1 cs0 csr
+ henmo_core
XDAC vdd vbd cs5 cs4 cs3 cs2 cs1 cs0 csr henmo_dac

* quad gates held about VLO
ELP lopg lcm vu 0 0.5
ELN long lcm vu 0 -0.5
VLCM lcm 0 0.9
VU vu 0 {hold}
"""

READ_VLO = """\
op
let level = v(lopg_b)
set level = "$&level"
alter vlcm dc = $level
destroy all
"""


def lo_amplitude():
    # The benches' LO amplitude, from the stimulus defaults
    match = re.search(r"^\.param\s.*\bvlo=([0-9.eE+-]+)", STIMULUS.read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"{STIMULUS}: no vlo default")
    return float(match.group(1))


def rf_deck(header, netlist, hold, ifp, ifn):
    # gm and the gate admittance with the IF held, the static sweeps, then gm against the reference
    references = []
    for current in REFERENCES:
        references.append(f"""alter iref dc = {current:g}
ac lin 1 {F_RF:g} {F_RF:g}
let gm = (i(vhn) - i(vhp)) / (v(rfpg) - v(rfng))
let gm_real = real(gm)
let gm_imaginary = imag(gm)
echo "{current:g} $&gm_real $&gm_imaginary" >> reference.txt
destroy all
""")
    runs = []
    for frequency in (F_LOW, F_RF):
        runs.append(f"""ac lin 1 {frequency:g} {frequency:g}
let gate = v(rfpg) - v(rfng)
let gm = (i(vhn) - i(vhp)) / gate
let admittance = (i(egn) - i(egp)) / gate
let gm_real = real(gm)
let gm_imaginary = imag(gm)
let admittance_real = real(admittance)
let admittance_imaginary = imag(admittance)
let gate_real = real(gate)
let gate_imaginary = imag(gate)
echo "{frequency:g} $&gm_real $&gm_imaginary $&admittance_real $&admittance_imaginary $&gate_real $&gate_imaginary" >> rf.txt
destroy all
""")
    return f"""HENMO model fit, transconductor
.include {header}
.include {netlist}
{FIXTURE.format(rf_ac=0.5, hold=hold)}
* IF held at its operating point
VHP ifp 0 {ifp!r}
VHN ifn 0 {ifn!r}

.control
{READ_VLO}
{''.join(runs)}
* transconductor sweep, quad held
dc vd {-SWEEP} {SWEEP} {SWEEP_STEP}
let current = i(vhn) - i(vhp)
wrdata sweep_gm.dat current
destroy all

* switch sweeps, a small gate offset of each sign
alter vd dc = {OFFSET}
dc vu {-SWEEP} {SWEEP} {SWEEP_STEP}
let current = i(vhn) - i(vhp)
wrdata sweep_high.dat current
destroy all
alter vd dc = {-OFFSET}
dc vu {-SWEEP} {SWEEP} {SWEEP_STEP}
let current = i(vhn) - i(vhp)
wrdata sweep_low.dat current
destroy all
alter vd dc = 0
{''.join(references)}.endc
.end
"""


def own_stimulus():
    # The stimulus without the next stage, whose capacitors are the benches' and not the macro's
    lines = STIMULUS.read_text().splitlines()
    kept = [line for line in lines if not re.match(r"XCL[PN]\s", line)]
    if len(lines) - len(kept) != 2:
        raise ValueError(f"{STIMULUS}: no next stage XCLP and XCLN to leave out")
    return "\n".join(kept)


def running_deck(header, netlist):
    # Test currents at F_LOW and F_CHECK into the IF of the transistors, LO running, RF terminated
    return f"""HENMO model fit, IF impedance with the LO running
.include {header}
.include {netlist}
.include {ROOT / 'circuit' / 'henmo.spice'}
{own_stimulus()}
.include {TONE}
.param prf=-300

XDUT vdd 0 rfp rfn lop lon ifp ifn iref en t5 t4 t3 t2 t1 t0 henmo

* differential test currents
ITP1 0 ifp SIN(0 {TEST_CURRENT:g} {F_LOW:g})
ITN1 0 ifn SIN(0 {-TEST_CURRENT:g} {F_LOW:g})
ITP2 0 ifp SIN(0 {TEST_CURRENT:g} {F_CHECK:g})
ITN2 0 ifn SIN(0 {-TEST_CURRENT:g} {F_CHECK:g})

.csparam reference_current={{iref}}
.control
save v(ifp) v(ifn) v(iref)
tran 2.5p {RUN_STOP:g} {RUN_START:g} 2.5p
linearize v(ifp) v(ifn) v(iref)
let difference = v(ifp) - v(ifn)
let reference = v(iref)
set wr_singlescale
wrdata running.dat difference reference
echo "start = {RUN_START:g}" > running.txt
echo "current = {TEST_CURRENT:g}" >> running.txt
echo "iref = $&reference_current" >> running.txt
.endc
.end
"""


def gain_deck(header, includes, dut, settings="", window=50e-9):
    # The gain bench's transient, around the transistors or the model
    files = "\n".join(f".include {path}" for path in includes)
    stop = 5e-9 + window
    return f"""HENMO conversion gain, {dut}
.include {header}
{files}
.include {STIMULUS}
.include {ROOT / 'bench' / 'tone.inc'}
{settings}
XDUT vdd 0 rfp rfn lop lon ifp ifn iref en t5 t4 t3 t2 t1 t0 {dut}

.csparam frf={{frf}}
.csparam flo={{flo}}
.csparam prf={{prf}}
.control
save v(ifp) v(ifn) v(xdut.rfpg) v(xdut.rfng)
tran 2.5p {stop:.6g} 5n 2.5p
linearize v(ifp) v(ifn) v(xdut.rfpg) v(xdut.rfng)
set wr_singlescale
wrdata gain.dat v(ifp)-v(ifn) v(xdut.rfpg)-v(xdut.rfng)
echo "frf = $&frf" > gain.txt
echo "flo = $&flo" >> gain.txt
echo "prf = $&prf" >> gain.txt
echo "start = 5e-9" >> gain.txt
.endc
.end
"""


def staircase(levels, amplitude):
    # PWL of the open-circuit peak, one window a level
    points = [f"0 {amplitude(levels[0]):.6g}"]
    for index in range(1, len(levels)):
        edge = index * STEP
        points.append(f"{edge:.6g} {amplitude(levels[index - 1]):.6g}")
        points.append(f"{edge + 20e-12:.6g} {amplitude(levels[index]):.6g}")
    return "VLEVEL level 0 PWL(" + " ".join(points) + ")"


def p1db_deck(header, card, settings=""):
    levels = "\n".join(f'echo "p{index} = {level}" >> p1db.txt'
                       for index, level in enumerate(P1DB_LEVELS))
    stop = len(P1DB_LEVELS) * STEP
    return f"""HENMO model input 1 dB compression
.include {header}
.include {card}
.include {ROOT / 'model' / 'henmo_model.spice'}
.include {STIMULUS}
{settings}
XDUT vdd 0 rfp rfn lop lon ifp ifn iref en t5 t4 t3 t2 t1 t0 henmo_model

* rf staircase, available power per window
{staircase(P1DB_LEVELS, model.open_peak)}
BRFP rfp_s 0 V = 0.5*v(level)*sin(2*pi*frf*time)
BRFN rfn_s 0 V = -0.5*v(level)*sin(2*pi*frf*time)
RRFP rfp_s rfp 50
RRFN rfn_s rfn 50

.csparam frf={{frf}}
.csparam flo={{flo}}
.control
save v(ifp) v(ifn) v(xdut.rfpg) v(xdut.rfng)
tran 5p {stop:.6g} 0 5p
linearize v(ifp) v(ifn) v(xdut.rfpg) v(xdut.rfng)
set wr_singlescale
wrdata p1db.dat v(ifp)-v(ifn) v(xdut.rfpg)-v(xdut.rfng)
echo "frf = $&frf" > p1db.txt
echo "flo = $&flo" >> p1db.txt
echo "step = {STEP:g}" >> p1db.txt
echo "settle = {SETTLE:g}" >> p1db.txt
{levels}
.endc
.end
"""


def two_tone_deck(header, card, settings=""):
    step = SETTLE + WINDOW
    levels = "\n".join(f'echo "p{index} = {level}" >> two_tone.txt'
                       for index, level in enumerate(TONE_LEVELS))
    points = [f"0 {model.open_peak(TONE_LEVELS[0]):.6g}"]
    for index in range(1, len(TONE_LEVELS)):
        points.append(f"{index * step:.6g} {model.open_peak(TONE_LEVELS[index - 1]):.6g}")
        points.append(f"{index * step + 20e-12:.6g} {model.open_peak(TONE_LEVELS[index]):.6g}")
    stop = len(TONE_LEVELS) * step
    return f"""HENMO model two-tone intermodulation
.include {header}
.include {card}
.include {ROOT / 'model' / 'henmo_model.spice'}
.include {STIMULUS}
{settings}
XDUT vdd 0 rfp rfn lop lon ifp ifn iref en t5 t4 t3 t2 t1 t0 henmo_model

* two tones, each of the stated available power
VLEVEL level 0 PWL({' '.join(points)})
BRFP rfp_s 0 V = 0.5*v(level)*(sin(2*pi*{TONES[0]:g}*time) + sin(2*pi*{TONES[1]:g}*time))
BRFN rfn_s 0 V = -0.5*v(level)*(sin(2*pi*{TONES[0]:g}*time) + sin(2*pi*{TONES[1]:g}*time))
RRFP rfp_s rfp 50
RRFN rfn_s rfn 50

.csparam flo={{flo}}
.control
save v(ifp) v(ifn)
tran 5p {stop:.6g} 0 5p
linearize v(ifp) v(ifn)
set wr_singlescale
wrdata two_tone.dat v(ifp)-v(ifn)
echo "f1 = {TONES[0]:g}" > two_tone.txt
echo "f2 = {TONES[1]:g}" >> two_tone.txt
echo "flo = $&flo" >> two_tone.txt
echo "step = {step:g}" >> two_tone.txt
echo "settle = {SETTLE:g}" >> two_tone.txt
echo "window = {WINDOW:g}" >> two_tone.txt
{levels}
.endc
.end
"""


def read_rows(path, width):
    # Rows of numbers, the first field a label
    _, text = post.read_text(path)
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        rows.append(fields)
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


def number(text, path):
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise ValueError(f"{path}: not a number: {text!r}")
    return value


def read_complex(path, width):
    values = {}
    for fields in read_rows(path, width):
        frequency = number(fields[0], path)
        if frequency in values:
            raise ValueError(f"{path}: {frequency:g} Hz given twice")
        parts = [number(field, path) for field in fields[1:]]
        values[frequency] = [complex(parts[k], parts[k + 1]) for k in range(0, len(parts), 2)]
    return values


def at(values, frequency, path):
    for key, value in values.items():
        if math.isclose(key, frequency, rel_tol=1e-6):
            return value
    raise ValueError(f"{path}: nothing at {frequency:g} Hz")




def read_running(folder):
    # IF impedance of one side at F_LOW and F_CHECK, and the reference pin's level
    settings = post.read_values(folder / "running.txt", ["start", "current", "iref"])
    time_points, (difference, reference) = measure.read_wrdata(folder / "running.dat", 2)
    time_points, (difference, reference) = measure.window(time_points, [difference, reference],
                                                          settings["start"])
    impedance = {frequency: model.side_impedance(time_points, difference, frequency,
                                                 settings["current"])
                 for frequency in (F_LOW, F_CHECK)}
    level = float(np.mean(reference))
    if not level > 0.0:
        raise ValueError(f"{folder / 'running.dat'}: reference pin at {level:g} V")
    return impedance, level, settings["iref"]


def read_reference(path):
    # gm at each reference current of the rf deck
    values = read_complex(path, 3)
    found = {}
    for current in REFERENCES:
        found[current] = abs(at(values, current, path)[0])
    if len(values) != len(REFERENCES):
        raise ValueError(f"{path}: {len(values)} reference currents, expected {len(REFERENCES)}")
    return found


def figure(figures, name, side="transistor"):
    if name not in figures:
        raise ValueError(f"{side} figures have no {name}")
    return number(figures[name], f"{side} {name}")


def fit(folder, vdd, hold, transistors):
    # IF load with the LO running
    impedance, level, reference = read_running(folder)
    rl, cl_low = model.load(impedance[F_LOW], F_LOW)
    rl_check, cl = model.load(impedance[F_CHECK], F_CHECK)
    print(f"load with the LO running at {F_LOW / 1e6:g} MHz: {rl:.1f} ohm, {1e15 * cl_low:.1f} fF; "
          f"at {F_CHECK / 1e6:g} MHz: {rl_check:.1f} ohm, {1e15 * cl:.1f} fF", flush=True)

    # Hold the load at one frequency to the other's
    for name, fitted, checked in (("resistance", rl, rl_check), ("capacitance", cl, cl_low)):
        if abs(checked - fitted) > LOAD_TOLERANCE * fitted:
            raise ValueError(f"load {name} differs by more than {LOAD_TOLERANCE:.0%} between "
                             f"{F_LOW / 1e6:g} MHz and {F_CHECK / 1e6:g} MHz ({fitted:.4g} and "
                             f"{checked:.4g})")

    # Trim step, offset and common mode from the comparison's levels
    # The trim search and the DAC rows take the offset as rising with the code.
    lsb = 1e-3 * figure(transistors, "step_mv")
    vos = 1e-3 * figure(transistors, "offset_c32_mv")
    if not lsb > 0.0:
        raise ValueError(f"trim step {1e3 * lsb:.4g} mV a code is not positive, "
                         "so the offset falls as the code rises")
    rcm = model.common_resistance(figure(transistors, "common_c0_v"),
                                  figure(transistors, "common_c63_v"), lsb, rl)
    idc = model.quad_current(vdd, figure(transistors, "common_c32_v"), rcm, lsb, vos, rl)
    supplies = {code: 1e-3 * figure(transistors, f"supply_c{code}_ma") for code in (0, 32, 63)}
    iq = model.bias_current(supplies, idc, lsb, rl, reference)

    # Transconductance, pole and gate admittance
    rf = read_complex(folder / "rf.txt", 7)
    gm_low = abs(at(rf, F_LOW, "rf.txt")[0])
    gm_rf, admittance, _ = at(rf, F_RF, "rf.txt")
    gm_rf = abs(gm_rf)
    fp = model.pole_frequency(gm_low, gm_rf, F_RF)
    if not (admittance.real > 0.0 and admittance.imag > 0.0):
        raise ValueError(f"gate admittance {admittance!r} is not a capacitance with loss")
    gm_reference = read_reference(folder / "reference.txt")
    xgm = model.reference_exponent(*(gm_reference[current] for current in REFERENCES),
                                   *REFERENCES)

    # Compression from the static sweep, the switch's first guess from the held-quad sweeps
    sweep, (current,) = measure.read_wrdata(folder / "sweep_gm.dat", 1)
    a1db = model.one_db_amplitude(sweep, current)
    vm = model.scale_from_one_db(a1db)
    u_high, (high,) = measure.read_wrdata(folder / "sweep_high.dat", 1)
    u_low, (low,) = measure.read_wrdata(folder / "sweep_low.dat", 1)
    if not np.array_equal(u_high, u_low):
        raise ValueError("switch sweeps are not on one grid")
    vs = model.switch_scale(u_high, high - low)

    # Leakage, enable and a first input noise current
    cft = model.leakage(figure(transistors, "feedthrough_db"), rl, cl + NEXT_STAGE, LO_FREQUENCY)
    tau = model.time_constant(1e-9 * figure(transistors, "settle_ns"),
                              vdd - figure(transistors, "common_c32_v"))
    parameters = {
        "im": gm_low * vm / model.steering(hold, vs), "vm": vm, "fp": fp, "vs": vs, "xgm": xgm,
        "rl": rl, "rcm": rcm, "cl": cl, "idc": idc, "iq": iq, "lsb": lsb, "vos": vos,
        "cin": admittance.imag / (2.0 * math.pi * F_RF),
        "gin": admittance.real,
        "riref": level / reference,
        "cft": cft, "inoise": NOISE_TRIALS[0], "tau": tau,
    }
    static_gm = model.slope_at_zero(sweep, current)
    print(f"gm {1e3 * gm_low:.3f} mS at {F_LOW / 1e6:g} MHz, {1e3 * gm_rf:.3f} mS at "
          f"{F_RF / 1e9:g} GHz, {1e3 * abs(static_gm):.3f} mS static; "
          f"1 dB at {1e3 * a1db:.1f} mV on the gates; gm to the power {xgm:.3f} of the reference",
          flush=True)
    extras = {"a1db": a1db, "gate_gain": abs(at(rf, F_RF, "rf.txt")[2]), "gm_low": gm_low}
    return parameters, extras


def write_card(path, parameters, corner):
    path.write_text(f"* HENMO model card, fitted at {corner}\n" + CARD.format(**parameters))


def model_run(folder, name, deck, reader):
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder, [OSDI])
    spice.run(folder, name, deck)
    return reader(folder)


def fit_switch(folder, header, parameters, gm_low, hold, transistors, corner):
    # Model gains at the three LO amplitudes for each trial slope, im kept to the held gm
    targets = {name: figure(transistors, name) for name in LO_AMPLITUDES}
    scales = [share * parameters["vs"] for share in SWITCH_SHARES]
    jobs = {}
    for index, scale in enumerate(scales):
        trial = dict(parameters, vs=scale, im=gm_low * parameters["vm"] / model.steering(hold, scale))
        card = folder / f"trial{index}" / "henmo_fit.inc"
        card.parent.mkdir(parents=True, exist_ok=True)
        write_card(card, trial, corner)
        for name, amplitude in LO_AMPLITUDES.items():
            settings = "" if amplitude is None else f".param vlo={amplitude:g}"
            deck = gain_deck(header, [card, MODEL], "henmo_model", settings)
            jobs[(index, name)] = (card.parent / name, deck)
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {key: pool.submit(model_run, run, "gain", deck,
                                    lambda run: post.gain(run)["gain_db"])
                   for key, (run, deck) in jobs.items()}
        gains = {key: future.result() for key, future in futures.items()}

    # Keep the slope with the least squared error
    errors = []
    for index, scale in enumerate(scales):
        row = [gains[(index, name)] - targets[name] for name in LO_AMPLITUDES]
        print(f"switch {1e3 * scale:.1f} mV: gain error "
              + ", ".join(f"{error:+.3f}" for error in row) + " dB at LO "
              + ", ".join(f"{amplitude or hold:g}" for amplitude in LO_AMPLITUDES.values())
              + " V", flush=True)
        errors.append(row)
    vs, inside = model.best_scale(scales, errors)
    if not inside:
        print(f"switch slope {1e3 * vs:.1f} mV is at the end of the trials", flush=True)
    return dict(parameters, vs=vs, im=gm_low * parameters["vm"] / model.steering(hold, vs))


def fit_noise(folder, header, parameters, target_db, corner):
    # Two model noise estimates, then the current that reaches the transistors' estimate
    points = []
    for index, current in enumerate(NOISE_TRIALS):
        card = folder / f"trial{index}" / "henmo_fit.inc"
        card.parent.mkdir(parents=True, exist_ok=True)
        write_card(card, dict(parameters, inoise=current), corner)
        deck = modelcompare.model_noise_deck(header, [card, MODEL], "henmo_model")
        value = model_run(card.parent, "noise", deck,
                          lambda run: modelcompare.model_noise(run)["nf_dsb_db"])
        print(f"input noise {current:.3g} A^2/Hz: noise figure {value:.2f} dB", flush=True)
        points.append((current, value))
    current = model.noise_current(target_db, *points)
    if not current > 0.0:
        # The model's loads and input network alone exceed the estimate, so keep a trace of
        # input noise, which the comparison needs as a part of the model.
        print(f"the model without input noise is above the {target_db:.2f} dB estimate", flush=True)
        current = 1e-3 * NOISE_TRIALS[0]
    return current


def timed(label, function, *arguments, **keywords):
    begin = time.monotonic()
    print(f"{label}...", flush=True)
    result = function(*arguments, **keywords)
    seconds = time.monotonic() - begin
    print(f"{label}: {seconds:.0f} s", flush=True)
    return result, seconds


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    if not OSDI.is_file():
        raise ValueError(f"{OSDI} is missing, run make osdi")
    hold = lo_amplitude()
    card = folder / "henmo_fit.inc"
    fitting = folder / "fit"
    fitting.mkdir(exist_ok=True)
    spice.write_spiceinit(fitting)

    # Clear the records that the decks append to, so a second run in one folder starts clean
    for name in ("rf.txt", "reference.txt"):
        (fitting / name).unlink(missing_ok=True)

    # Comparison runs on the transistors
    transistors, _ = timed(
        "comparison runs on the transistors", modelcompare.figures, folder / "transistors",
        header, [netlist, ROOT / "circuit" / "henmo.spice"], "henmo")

    # Fit decks on the transistors, the IF held at its level with the LO running
    _, transistor_time = timed("IF impedance of the transistors", spice.run, fitting, "running",
                               running_deck(header, netlist))
    level = figure(transistors, "common_c32_v")
    spice.run(fitting, "rf", rf_deck(header, netlist, hold, level, level))
    parameters, extras = fit(fitting, vdd, hold, transistors)

    # Switch slope from the transient gains, then the input noise
    parameters = fit_switch(folder / "switch", header, parameters, extras["gm_low"], hold,
                            transistors, corner)
    parameters["inoise"] = fit_noise(folder / "noise", header, parameters,
                                     figure(transistors, "noise_db"), corner)
    write_card(card, parameters, corner)
    print(f"card written to {card}", flush=True)

    # Comparison runs on the model
    models, _ = timed("comparison runs on the model", modelcompare.figures, folder / "model",
                      header, [card, MODEL], "henmo_model", osdi=[OSDI])
    errors = modelcompare.compare(transistors, models)

    # Speed, one 55 ns transient of each alone
    _, model_time = timed("one model transient", model_run, folder / "speed", "gain",
                          gain_deck(header, [card, MODEL], "henmo_model"), post.gain)

    # Model compression and intermodulation
    compression_folder = folder / "compression"
    compression = model_run(compression_folder, "p1db", p1db_deck(header, card), post.p1db)
    intermodulation = model_run(compression_folder, "two_tone", two_tone_deck(header, card),
                                post.two_tone)

    # Transistors' own static 1 dB point, referred to the source
    transistor_p1db = model.available_dbm(extras["a1db"] / extras["gate_gain"])

    figures = {
        "gain_error_db": errors["error_gain_fit_db"],
        "model_gain_db": models["gain_fit_db"],
        "transistor_gain_db": transistors["gain_fit_db"],
        "p1db_dbm": compression["p1db_dbm"],
        "transistor_p1db_dbm": transistor_p1db,
        "iip3_dbm": intermodulation["iip3_dbm"],
        "speed_ratio": transistor_time / model_time,
        "fit_im_ua": 1e6 * parameters["im"],
        "fit_vm_mv": 1e3 * parameters["vm"],
        "fit_fp_ghz": 1e-9 * parameters["fp"],
        "fit_vs_mv": 1e3 * parameters["vs"],
        "fit_xgm": parameters["xgm"],
        "fit_rl_ohm": parameters["rl"],
        "fit_rcm_ohm": parameters["rcm"],
        "fit_cl_ff": 1e15 * parameters["cl"],
        "fit_idc_ua": 1e6 * parameters["idc"],
        "fit_iq_ua": 1e6 * parameters["iq"],
        "fit_cin_ff": 1e15 * parameters["cin"],
        "fit_gin_us": 1e6 * parameters["gin"],
        "fit_riref_kohm": 1e-3 * parameters["riref"],
        "fit_vos_mv": 1e3 * parameters["vos"],
        "fit_lsb_mv": 1e3 * parameters["lsb"],
        "fit_cft_af": 1e18 * parameters["cft"],
        "fit_inoise_pa": 1e12 * math.sqrt(parameters["inoise"]),
        "fit_tau_ns": 1e9 * parameters["tau"],
    }
    figures.update({f"tr_{name}": value for name, value in transistors.items()})
    figures.update({f"md_{name}": value for name, value in models.items()})
    figures.update(errors)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"model bench failed: {error!r}", file=sys.stderr)
        sys.exit(1)
