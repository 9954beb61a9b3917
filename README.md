# HENMO

HENMO is a trimmed double-balanced Gilbert-cell down-conversion mixer, a hard
macro for the 2.4 GHz receiver of a sensor-node chip. It is built on IHP
SG13G2 sg13_lv MOS devices at 1.2 V. The RF at 2.42 GHz is mixed with a
2.4 GHz LO to a 20 MHz IF, and a 6-bit trim DAC at the IF removes the DC
offset that mismatch leaves. The code is found at production test by the
Python search in `henmo.trim`.

The quad is driven into full current steering, and the LO amplitude is chosen
from a sweep of 50 to 500 mV (below). The default of 0.35 V is 0.1 dB under
the gain plateau at tt, and every quad device then carries 99.9% of its
source current with its gate held high. A larger LO only lifts SP and SN and
takes headroom from the quad, which is already short at -16 dBm.

```
            VDD ──────────┬──────────────┬──────────── VDD
                        RL (rppd)       RL (rppd)
                          │ IFP          │ IFN ◄── DAC bits (code x Iu)
   IFP ◄── mid-scale ──── ┤              ├
   (32 Iu)          ┌─────┴──┐      ┌────┴───┐
   LOP ─┤├─ LOPG ───┤  quad  ├──────┤  quad  ├─── LONG ─┤├─ LON
                    └───┬────┘      └────┬───┘
             bleed ──► SP               SN ◄── bleed
                     ┌──┴──┐          ┌──┴──┐
   RFP ─┤├─ RFPG ────┤ M+  │          │ M-  ├──── RFNG ─┤├─ RFN
                     └──┬──┘          └──┬──┘
                        └──── TAIL ──────┘
                               │
                        tail mirror (50 x IREF)
   bias: IREF diode, VBN, VBP, VBD, VRF and VLO replicas, 4 kohm gate
   resistors, 1 pF coupling capacitors, enable inverter
```

## Results

Every figure below is from the schematic (no layout is drawn yet), from the
run `signoff run signoff/henmo.toml` of the models configuration. A figure on
ten samples is the worst of the ten fixed mismatch seeds.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Conversion gain at 2.42 GHz, -50 dBm (dB) | 6 or more | 9.65 | 11.21 | 8.06 | met |
| Conversion gain at tt, 2.30 to 2.50 GHz (dB) | 8 or more | 8.23 (at 2.50 GHz) | | | met |
| Residual offset after trim, 10 samples (mV) | 1 or less | 0.846 | | | met |
| Offset with the typical code held, 10 samples (mV) | 3 or less | 0.846 | 1.184 | 1.536 | met |
| Untrimmed offset at code 32, 10 samples (mV) | reported | 6.25 | | | |
| DAC LSB, 10 samples (mV) | 2 or less | 1.759 | 1.614 | 1.847 | met |
| DAC range, 10 samples (mV) | 40 or more | 48.9 | 43.8 | 52.1 | met |
| DAC DNL, 10 samples (LSB) | 0.5 or less | 0.132 | 0.156 | 0.115 | met |
| DAC least step, 10 samples (LSB) | 0 or more | 0.868 | 0.844 | 0.889 | met |
| LO-to-IF feedthrough, 10 samples (dB) | -35 or less | -42.4 | -42.8 | -42.2 | met |
| Supply current at 1.2 V (mA) | 1.3 or less | 1.194 | | | met |
| Stack headroom at -16 dBm (mV) | 0 or more | -42 | -95 | +4 | missed, pending |
| Least quad current at -16 dBm (uA), own row | 0 or more | 7.4 | -23.8 | 32.2 | missed, pending |
| DSB noise figure, an estimate from .noise (dB) | 14 or less (stretch) | 8.47 | 8.15 | 8.74 | met |
| Model gain error, model P1dB, IIP3 | | | | | not built, pending |

The noise figure is an estimate. ngspice has no periodic noise analysis, so
the noise bench runs .noise at the IF with the quad held in each state and
counts only the two sidebands of the source noise.

### LO amplitude sweep

Conversion gain (dB) at 2.42 GHz and the least on-device share of the quad
(%) with its gates held, from the same run (schematic).

| LO (V) | 0.05 | 0.10 | 0.15 | 0.20 | 0.25 | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 |
|---|---|---|---|---|---|---|---|---|---|---|
| Gain tt | -6.05 | 0.08 | 3.74 | 6.35 | 8.22 | 9.26 | 9.65 | 9.75 | 9.76 | 9.73 |
| Gain ss_cold | -3.70 | 2.55 | 6.36 | 9.04 | 10.62 | 11.13 | 11.21 | 11.19 | 11.11 | 10.98 |
| Gain ff_hot | -8.28 | -2.20 | 1.39 | 3.96 | 5.92 | 7.30 | 8.06 | 8.38 | 8.50 | 8.54 |
| Share tt | 64.3 | 77.3 | 87.7 | 94.7 | 98.3 | 99.59 | 99.91 | 99.98 | 99.996 | 99.999 |
| Share ss_cold | 66.5 | 81.1 | 91.7 | 97.6 | 99.58 | 99.94 | 99.99 | 99.999 | 100.0 | 100.0 |
| Share ff_hot | 62.6 | 74.3 | 84.2 | 91.8 | 96.5 | 98.81 | 99.65 | 99.90 | 99.97 | 99.99 |

![LO sweep](doc/lo_sweep.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFP, RFN | input | RF from a 100 ohm differential source, AC-coupled on chip |
| LOP, LON | input | LO from a 100 ohm differential source, 20 ps edges, AC-coupled on chip |
| IFP, IFN | output | IF, 1 pF load on each side |
| IREF | input | Reference current of 20 uA, sunk into the pin from VDD |
| EN | input | Enable, active high, CMOS levels |
| TRIM5 to TRIM0 | input | DAC code, offset binary, 32 is the null |

Each code step raises V(IFP) - V(IFN) by one LSB.

## Running it

You need the `signoff` command, which is the project's sign-off tool and is
installed on the design machines, together with ngspice 45 and the IHP
SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, `signoff/pending`.

Set up and run the main job, the typical-corner benches, each printing its
figures:

    make setup typical

Every bench runs even when one misses a row, and make then exits non-zero.
While the headroom row is pending, the swing bench does so at tt.

Run the tests:

    make test

`make signoff` runs the whole sign-off at every corner, as `.ci/run` does,
and `make plots` redraws the datasheet plots from its results.

## Layout of the project

| Path | Contents |
|---|---|
| circuit/ | One SPICE subcircuit a block |
| bench/ | ngspice testbenches and the shared stimulus |
| henmo/ | Measurements, the trim search and the trim bench |
| signoff/ | The locked limits, the configuration and the pending list |
| tests/ | Unit tests, and the planted fault under tests/faults |
| doc/ | Datasheet, design review, design failures and plots |
