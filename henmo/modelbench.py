"""Mixer model fit and comparison bench."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from henmo import measure, model, post, spice

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "henmo_mixer.osdi"
STIMULUS = ROOT / "bench" / "stimulus.inc"

# fit points
F_LOW = 20e6
F_RF = 2.42e9
F_CHECK = 100e6
# share by which the load at F_CHECK may differ from the fitted one
LOAD_TOLERANCE = 0.1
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
+ im={im:.6g} vm={vm:.6g} fp={fp:.6g} vs={vs:.6g}
+ rl={rl:.6g} cl={cl:.6g} idc={idc:.6g} iq={iq:.6g}
+ cin={cin:.6g} gin={gin:.6g} riref={riref:.6g} vos={vos:.6g} lsb={lsb:.6g}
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


def code_lines(code):
    # Set the six trim pins, the supply level held in the variable supply
    return "\n".join(f"alter vt{bit} dc = {'$supply' if (code >> bit) & 1 else 0}"
                     for bit in range(6))


def point_deck(header, netlist, hold):
    # Operating points at three codes in both LO states, then the IF impedance
    steps = []
    for code in (0, 32, 63):
        for state, value in (("high", hold), ("low", -hold)):
            steps.append(f"""{code_lines(code)}
alter vu dc = {value}
op
let level_p = v(ifp)
let level_n = v(ifn)
let supply_current = -i(vdd)
let reference = v(iref)
let gate = v(rfpg)
echo "{code} {state} $&level_p $&level_n $&supply_current $&reference $&gate" >> point.txt
destroy all
""")
    impedance = []
    for frequency in (F_LOW, F_CHECK):
        impedance.append(f"""ac lin 1 {frequency:g} {frequency:g}
let z = v(ifp) - v(ifn)
let real_part = real(z)
let imaginary_part = imag(z)
echo "{frequency:g} $&real_part $&imaginary_part" >> impedance.txt
destroy all
""")
    return f"""HENMO model fit, operating points
.include {header}
.include {netlist}
{FIXTURE.format(rf_ac=0, hold=hold)}
* differential test current at the IF, 0.5 A a side
IZP 0 ifp DC 0 AC 0.5
IZN 0 ifn DC 0 AC 0.5 180

.csparam supply={{vdd}}
.control
set supply = "$&supply"
{READ_VLO}
{''.join(steps)}
{code_lines(32)}
alter vu dc = {hold}
{''.join(impedance)}
.endc
.end
"""


def rf_deck(header, netlist, hold, ifp, ifn):
    # gm and the gate admittance with the IF held, then the static sweeps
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
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ValueError(f"{path}: not a number: {text!r}")
    return value


def read_points(path):
    points = {}
    for fields in read_rows(path, 7):
        key = (int(fields[0]), fields[1])
        if key in points or fields[1] not in ("high", "low"):
            raise ValueError(f"{path}: repeated or unknown point {fields[:2]}")
        points[key] = [number(field, path) for field in fields[2:]]
    wanted = {(code, state) for code in (0, 32, 63) for state in ("high", "low")}
    if set(points) != wanted:
        raise ValueError(f"{path}: points {sorted(points)} are not codes 0, 32, 63 in both states")
    return points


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


def fit(folder, supply, hold):
    # Operating point, offset and trim step
    points = read_points(folder / "point.txt")

    def offset(code):
        return 0.5 * sum(points[(code, state)][0] - points[(code, state)][1]
                         for state in ("high", "low"))

    ifp, ifn, idd, iref, gate = points[(32, "high")]
    common = 0.5 * (ifp + ifn)

    # Check the trim step's sign
    # The trim search and the DAC rows take the offset as rising with the code.
    lsb = (offset(63) - offset(0)) / 63.0
    if not lsb > 0.0:
        raise ValueError(f"trim step {1e3 * lsb:.4g} mV a code is not positive, "
                         "so the offset falls as the code rises")

    # IF load of one side
    impedance = read_complex(folder / "impedance.txt", 3)
    rl, cl = model.load(at(impedance, F_LOW, "impedance.txt")[0], F_LOW)
    rl_check, cl_check = model.load(at(impedance, F_CHECK, "impedance.txt")[0], F_CHECK)
    print(f"load at {F_LOW / 1e6:g} MHz: {rl:.1f} ohm, {1e15 * cl:.1f} fF; "
          f"at {F_CHECK / 1e6:g} MHz: {rl_check:.1f} ohm, {1e15 * cl_check:.1f} fF")

    # Hold the load at 100 MHz to the fitted one
    for name, fitted, checked in (("resistance", rl, rl_check), ("capacitance", cl, cl_check)):
        if abs(checked - fitted) > LOAD_TOLERANCE * fitted:
            raise ValueError(f"load {name} at {F_CHECK / 1e6:g} MHz is {checked:.4g}, more than "
                             f"{LOAD_TOLERANCE:.0%} from the {fitted:.4g} at {F_LOW / 1e6:g} MHz")

    # Transconductance, pole and gate admittance
    rf = read_complex(folder / "rf.txt", 7)
    gm_low = abs(at(rf, F_LOW, "rf.txt")[0])
    gm_rf, admittance, _ = at(rf, F_RF, "rf.txt")
    gm_rf = abs(gm_rf)
    fp = model.pole_frequency(gm_low, gm_rf, F_RF)

    # Compression from the static sweep, switch from the held-quad sweeps
    sweep, (current,) = measure.read_wrdata(folder / "sweep_gm.dat", 1)
    a1db = model.one_db_amplitude(sweep, current)
    vm = model.scale_from_one_db(a1db)
    u_high, (high,) = measure.read_wrdata(folder / "sweep_high.dat", 1)
    u_low, (low,) = measure.read_wrdata(folder / "sweep_low.dat", 1)
    if not np.array_equal(u_high, u_low):
        raise ValueError("switch sweeps are not on one grid")
    vs = model.switch_scale(u_high, high - low)
    im = gm_low * vm / math.tanh(hold / vs)

    # A gate admittance or rest of supply that is not positive is a broken fit, not a zero
    idc = (supply - common) / rl
    if not (admittance.real > 0.0 and admittance.imag > 0.0):
        raise ValueError(f"gate admittance {admittance!r} is not a capacitance with loss")
    if not (idc > 0.0 and idd - 2.0 * idc > 0.0 and iref > 0.0):
        raise ValueError(f"supply {idd!r} A, load current {idc!r} A or IREF level {iref!r} V "
                         "does not fit")
    parameters = {
        "im": im, "vm": vm, "fp": fp, "vs": vs, "rl": rl, "cl": cl, "idc": idc,
        "iq": idd - 2.0 * idc,
        "cin": admittance.imag / (2.0 * math.pi * F_RF),
        "gin": admittance.real,
        "riref": iref / 20e-6,
        "vos": offset(32),
        "lsb": lsb,
    }
    static_gm = model.slope_at_zero(sweep, current)
    print(f"gm {1e3 * gm_low:.3f} mS at {F_LOW / 1e6:g} MHz, {1e3 * gm_rf:.3f} mS at "
          f"{F_RF / 1e9:g} GHz, {1e3 * abs(static_gm):.3f} mS static; "
          f"1 dB at {1e3 * a1db:.1f} mV on the gates")
    return parameters, a1db, abs(at(rf, F_RF, "rf.txt")[2])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    supply = float(os.environ["SIGNOFF_VDD"])
    if not OSDI.is_file():
        raise ValueError(f"{OSDI} is missing, run make osdi")
    spice.write_spiceinit(folder, [OSDI])
    hold = lo_amplitude()

    # Clear the records that the decks append to, so a second run in one folder starts clean
    for name in ("point.txt", "impedance.txt", "rf.txt"):
        (folder / name).unlink(missing_ok=True)

    # Fit the model to the transistors
    spice.run(folder, "point", point_deck(header, netlist, hold))
    points = read_points(folder / "point.txt")
    ifp, ifn = points[(32, "high")][:2]
    spice.run(folder, "rf", rf_deck(header, netlist, hold, ifp, ifn))
    parameters, a1db, gate_gain = fit(folder, supply, hold)
    card = folder / "henmo_fit.inc"
    card.write_text(f"* HENMO model card, fitted at {os.environ['SIGNOFF_CORNER']}\n"
                    + CARD.format(**parameters))
    print(f"card written to {card}")

    # One transistor transient and the same on the model
    (folder / "transistors").mkdir(exist_ok=True)
    (folder / "model").mkdir(exist_ok=True)
    spice.write_spiceinit(folder / "transistors")
    spice.write_spiceinit(folder / "model", [OSDI])
    spice.run(folder / "transistors", "gain",
              gain_deck(header, [netlist, ROOT / "circuit" / "henmo.spice"], "henmo"))
    spice.run(folder / "model", "gain",
              gain_deck(header, [card, ROOT / "model" / "henmo_model.spice"], "henmo_model"))
    transistor_gain = post.gain(folder / "transistors")["gain_db"]
    model_gain = post.gain(folder / "model")["gain_db"]

    # Model compression and intermodulation
    spice.run(folder / "model", "p1db", p1db_deck(header, card))
    compression = post.p1db(folder / "model")
    spice.run(folder / "model", "two_tone", two_tone_deck(header, card))
    intermodulation = post.two_tone(folder / "model")

    # Transistors' own static 1 dB point, referred to the source
    transistor_p1db = model.available_dbm(a1db / gate_gain)

    figures = {
        "gain_error_db": abs(model_gain - transistor_gain),
        "model_gain_db": model_gain,
        "transistor_gain_db": transistor_gain,
        "p1db_dbm": compression["p1db_dbm"],
        "transistor_p1db_dbm": transistor_p1db,
        "iip3_dbm": intermodulation["iip3_dbm"],
        "fit_im_ua": 1e6 * parameters["im"],
        "fit_vm_mv": 1e3 * parameters["vm"],
        "fit_fp_ghz": 1e-9 * parameters["fp"],
        "fit_vs_mv": 1e3 * parameters["vs"],
        "fit_rl_ohm": parameters["rl"],
        "fit_cl_ff": 1e15 * parameters["cl"],
        "fit_idc_ua": 1e6 * parameters["idc"],
        "fit_iq_ua": 1e6 * parameters["iq"],
        "fit_cin_ff": 1e15 * parameters["cin"],
        "fit_gin_us": 1e6 * parameters["gin"],
        "fit_riref_kohm": 1e-3 * parameters["riref"],
        "fit_vos_mv": 1e3 * parameters["vos"],
        "fit_lsb_mv": 1e3 * parameters["lsb"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"model bench failed: {error!r}", file=sys.stderr)
        sys.exit(1)
