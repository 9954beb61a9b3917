# HENMO

HENMO is a trimmed double-balanced Gilbert-cell down-conversion mixer, a hard
macro for the 2.4 GHz receiver of a sensor-node chip. It is built on IHP
SG13G2 sg13_lv MOS devices at 1.2 V. The RF at 2.42 GHz is mixed with a
2.4 GHz LO to a 20 MHz IF, and a 6-bit trim DAC at the IF removes the DC
offset that mismatch leaves. The code is found at production test by the
Python search in `henmo.trim`.

The RF reaches the pair's gates through 1 pF coupling capacitors, and each
gate is terminated to VRF by 74 ohm of silicided poly. The termination halves
the gate swing that an available power gives, which moves the 1 dB point up
by about 4 dB. The quad is driven into full current steering. The LO amplitude
is chosen from a sweep of 50 to 500 mV (below), and the default of 0.35 V is
0.1 dB under the gain plateau at tt, with every quad device carrying 99.95% of
its source current with its gate held high. PMOS bleed sources take part of the
pair current off the quad and the loads, about 0.7 of the pair's least current
at -16 dBm at the slow corner. The trim DAC is
made of PMOS current sources that inject into the loads, so that it lowers the
load drop instead of adding to it.

```
            VDD ─────────┬──────────────────┬─────────── VDD
                       RL (rppd)          RL (rppd)
      31 Iu (PMOS) ──►   │ IFP         IFN │ ◄── (63 - code) Iu (PMOS)
                    ┌────┴───┐        ┌────┴───┐
   LOP ─┤├─ LOPG ───┤  quad  ├────────┤  quad  ├─── LONG ─┤├─ LON
                    └───┬────┘        └────┬───┘
           bleed ──►   SP                  SN   ◄── bleed
                     ┌──┴──┐            ┌──┴──┐
   RFP ─┤├─ RFPG ────┤ M+  │            │ M-  ├──── RFNG ─┤├─ RFN
            74 ohm   └──┬──┘            └──┬──┘   74 ohm
            to VRF      └────── TAIL ──────┘      to VRF
                                 │
                         tail mirror (48 x IREF)
   bias: IREF reference with a VRF cascode, tail level from a Vgs difference,
   VRF replica, VLO from a divider on a replica of the load, DAC and bleed
   bias, 4 kohm LO gate resistors, 1 pF coupling capacitors, enable inverter
```

Every leaf of the macro is drawn from the kit's PCells by a short script:
the core (pair, tail, bleed, quad, loads and DAC output switches) by
`layout/henmo_core.py`, the bias block by `layout/henmo_bias.py` and the DAC
sources by `layout/henmo_dac.py`. Each has zero DRC errors, matches its
schematic in LVS and is signed off in its own configuration.

| Leaf | Size (um) | Configuration | Locked row |
|---|---|---|---|
| henmo_core | 29.9 x 85.3 | signoff/henmo_core.toml | gain at every corner |
| henmo_bias | 79.4 x 87.6 | signoff/henmo_bias.toml | gain at every corner |
| henmo_dac | 76.6 x 75.0 | signoff/henmo_dac.toml | DNL on ten samples at every corner |

The macro, the cell `henmo` (110.0 x 164.6 um), is assembled from the
three leaves by `layout/henmo_macro.py`: the core abuts the bias block's
right edge, whose gate tracks meet the core's end to end, and the DAC sits
above the core with its CS pins straight over the core's. RF enters on the
bottom edge, LO on the left, and IF, TRIM, EN and IREF leave on the right.
`layout/lef.py` writes its LEF abstract. The macro passes DRC, LVS and the
LEF check, and its gain rows on the flat extracted macro, in
signoff/henmo_macro.toml.

![Drawn macro](doc/henmo.png)

## Views

| View | File | How you get it |
|---|---|---|
| Schematic | circuit/henmo.spice, with circuit/henmo_bias.spice, henmo_core.spice and henmo_dac.spice (and the core's blocks) | committed |
| Layout | build/gds/henmo.gds, and each leaf's build/gds/CELL.gds | `make layout` |
| Abstract | build/lef/henmo.lef (size, each pin on its metal, obstructions) | `make layout` |
| Extracted netlist | build/extracted/henmo.spice (flat macro, Magic, wiring capacitance) and henmo.reduced.spice (parallel fingers merged), and each leaf's | `make extract` |
| Behavioural model | model/henmo_mixer.va (Verilog-A) and its wrapper model/henmo_model.spice, with the pins of `henmo`; build/model/henmo_mixer.osdi | committed; `make osdi` |
| Model cards | model/cards/henmo_fit_CORNER.inc, fitted by the model bench to the extracted leaves at tt, ss_cold and ff_hot | committed from the last sign-off run with `make cards` |
| Datasheet | doc/datasheet.rst | committed |

The GDS, LEF and netlists are built and never committed. To simulate the
mixer without the transistors, include a card and the wrapper, load the
OSDI file with `osdi` in your .spiceinit, and swap `henmo` for
`henmo_model`.

## Results

Every figure below is from the sign-off run of the models configuration,
`signoff run signoff/henmo.toml`, made by `make signoff` and by CI. Its last
line is SIGNOFF PASS. Source gives what was simulated:

- extracted: all three drawn leaves (core, bias block and DAC sources)
  extracted by Magic with their wiring capacitance, the core's parallel
  fingers merged by `layout/reduce.py` and every DAC unit kept as its own
  device. In these figures the wiring between the leaves is schematic,
  because it is extracted only in the macro's configuration,
  signoff/henmo_macro.toml, and in `make macro-rc` (below).
- schematic: the swing, steer and noise benches, which probe devices by name
  and so build the stack from the block files, with wire loads taken from the
  extracted core (bench/stack.inc), the DAC as one device of its units for
  each bit, and the extracted bias block.
- model: the Verilog-A model (model/henmo_mixer.va) with the card that the
  model bench fitted to the extracted leaves at the same corner.

A figure on ten samples is the worst of the ten fixed mismatch seeds. Rows
marked own are the project's own rows in signoff/henmo.toml.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Conversion gain at 2.42 GHz, -50 dBm (dB) | 6 or more | 10.60 | 12.65 | 9.11 | extracted | met |
| Conversion gain at tt, 2.30 to 2.50 GHz (dB) | 8 or more at tt | 8.59 (least of six) |  |  | extracted | met |
| Residual offset after trim, 10 samples (mV) | 1 or less | 0.660 |  |  | extracted | met |
| Offset with the typical code held, 10 samples (mV) | 3 or less | 0.660 | 0.851 | 1.080 | extracted | met |
| Untrimmed offset at code 32, 10 samples (mV) | reported | 6.68 |  |  | extracted |  |
| Systematic offset, nominal, code 32 (mV), own | 0.3 or less | 0.096 | 0.116 | 0.083 | extracted | met |
| DAC LSB, 10 samples (mV) | 2 or less | 1.696 | 1.830 | 1.613 | extracted | met |
| DAC range, 10 samples (mV) | 40 or more | 49.0 | 51.9 | 47.2 | extracted | met |
| DAC DNL, 10 samples (LSB) | 0.5 or less | 0.136 | 0.159 | 0.118 | extracted | met |
| DAC least step, 10 samples (LSB) | 0 or more | 0.864 | 0.841 | 0.882 | extracted | met |
| LO-to-IF feedthrough, 10 samples (dB) | -35 or less | -45.9 | -45.6 | -46.1 | extracted | met |
| Supply current at 1.2 V, code 63 (mA) | 1.3 or less | 1.190 |  |  | extracted | met |
| Stack headroom at -16 dBm (mV) | 0 or more | 55.6 | 25.8 | 83.9 | schematic | met |
| Stack headroom at -16 dBm, 10 samples (mV), own | 0 or more | 38.9 | 6.3 | 74.9 | schematic | met |
| Least quad current at -16 dBm (uA), own | 0 or more | 77.9 | 79.1 | 86.7 | schematic | met |
| Input 1 dB compression point (dBm), own | -16 or more | -12.54 | -12.88 | -11.97 | extracted | met |
| Model gain against the transistors (dB) | 1 or less | 0.004 | 0.016 | 0.046 | model and extracted | met |
| Model input 1 dB compression point (dBm) | -16 or more | -11.81 | -12.15 | -11.16 | model | met |
| Model IIP3 (dBm) | -5 or more (stretch) | -2.93 | -3.25 | -2.28 | model | met |
| Supply current with EN low (uA), own | 10 or less | 0.20 | 0.052 | 2.64 | extracted | met |
| IF common mode within 1 mV after EN rises (ns), own | 500 or less | 240 | 266 | 225 | extracted | met |
| DSB noise figure, an estimate from .noise (dB) | 14 or less (stretch) | 11.8 | 11.5 | 12.2 | schematic | met |

Both planted circuit faults are slips drawn in a leaf and its schematic
alike, so the fault check builds and extracts the leaves again in its copy.
The tail mirror slip (the reference unit in the core drawn 6 um wide for 12)
fails the supply row, and the bleed bias slip in the bias block fails
model_p1db. In the run the tail slip draws 2.81 mA at tt, and the
model fitted to the bleed slip compresses at -17.8 to -18.9 dBm.

The rows that a wire's resistance moves are held again in
signoff/henmo_rc.toml, on all three leaves extracted with resistance as well
as capacitance:

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Systematic offset, nominal, code 32 (mV), own | 0.3 or less | 0.021 | 0.027 | 0.021 | extracted with resistance | met |
| Supply current at 1.2 V, code 63 (mA), own | 1.3 or less | 1.191 |  |  | extracted with resistance | met |

Each drawn leaf's own configuration passes DRC, LVS, the extraction and its
locked row, and its last line is SIGNOFF PASS. Each simulates its own leaf
extracted and the other two as schematics:

| Configuration | Locked row | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| henmo_core | gain (dB), 6 or more | 10.63 | 12.66 | 9.15 |
| henmo_bias | gain (dB), 6 or more | 11.21 | 13.22 | 9.74 |
| henmo_dac | DNL on ten samples (LSB), 0.5 or less | 0.164 | 0.190 | 0.142 |
| henmo_macro | gain (dB), 6 or more | 10.60 | 12.65 | 9.11 |
| henmo_macro | gain at tt, 2.30 to 2.50 GHz (dB), 8 or more | 8.59 (least of six, at 2.50 GHz) |  |  |

The macro's configuration simulates the whole macro extracted flat with its
wiring capacitance (1061 fF of wiring), the wiring between the leaves
included, and passes DRC, LVS and its LEF check. `make macro-rc`, run once
before the CI run, gives the systematic offset on the whole macro extracted
with resistance as +0.026, +0.029 and +0.019 mV at tt, ss_cold and ff_hot,
and its supply current at tt as 1.195 mA.

The core's configuration also catches its planted layout fault, a quad drain
strapped to the wrong IF net, in LVS.

The model bench holds the model to the extracted transistors at every
corner with rows of its own, each the magnitude of the difference between
the same deck run on both. The largest difference at any corner is given:

| Row | Bound | Largest | Where |
|---|---|---|---|
| Gain at 2.42 GHz, LO 0.35 V, -50 dBm | 0.2 dB | 0.046 dB | ff_hot |
| Gain at 2.30 and 2.50 GHz | 0.2 dB | 0.071 dB | ff_hot, 2.50 GHz |
| Gain at LO 0.2 and 0.5 V | 0.2 dB | 0.158 dB | ff_hot, 0.5 V |
| Gain at -20 and -14 dBm | 0.2 dB | 0.101 dB | ff_hot, -14 dBm |
| Gain at 18 and 22 uA into IREF | 0.2 dB | 0.096 dB | ff_hot, 22 uA |
| Trim step | 2% | 0.0003% | ff_hot |
| Offset at code 32 | 0.1 mV | 0.000003 mV | ff_hot |
| Supply at codes 0, 32 and 63 | 2% | 0.22% | ss_cold, code 0 |
| Noise figure estimate | 1 dB | 0.000002 dB | ss_cold |
| LO feedthrough | 3 dB | 0.68 dB | ss_cold |
| Enable settling | 20% | 2.6% | ss_cold |

The step, offset, supply, noise, feedthrough and settling are fitted to the
same transistor runs, so those rows show that one card holds all of them.
The gains at the band edges, at the two power levels and at the two
reference currents are predicted (doc/datasheet.rst, Model).

Items stay open in `signoff/pending`. At the crossing of ff, 85 C and 1.08 V
with wcs passives the stack misses its margin by 39.8 mV on the drawn leaves,
and at ss_cold and code 63 three of ten mismatch samples miss, by up to 42.9 mV
(doc/crossings.rst). The stack also misses its margin at ss, 85 C and 1.08 V
with wcs passives, a crossing that `make crossings` does not run. The TRIM and
EN gates carry the kit's P+ antenna diode, because Magic's resistance
extraction crashes on the N+ one. The I/Q pair misses some of its own rows
(below). The release bars were not run.

The noise figure is an estimate. ngspice has no periodic noise analysis, so
the noise bench runs .noise with the quad gates held in each state. The RF
source, terminations, pair, tail and bleed are taken at 2.42 and 2.38 GHz as
current into the held IF nodes and scaled by (2/pi)^2, and the loads, the quad
and the DAC at the 20 MHz IF.

The design has no feedback amplifier, and every bias current is mirrored from
IREF. The only loop is the reference's cascode (VBN, the reference unit in
the core, DREF, the cascode in the bias block), which the enable bench shows
settling at every corner (doc/datasheet.rst, Enable).

### LO amplitude sweep, differential peak

Conversion gain (dB) at 2.42 GHz and the least on-device share of the quad
(%) with its gates held, against the LO source's open-circuit differential
peak, from the same run (gain extracted, share schematic).

| LO, differential peak (V) | 0.05 | 0.10 | 0.15 | 0.20 | 0.25 | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 |
|---|---|---|---|---|---|---|---|---|---|---|
| Gain tt | -3.81 | 2.30 | 6.00 | 8.50 | 9.87 | 10.41 | 10.60 | 10.67 | 10.70 | 10.71 |
| Gain ss_cold | -1.18 | 4.96 | 8.61 | 11.04 | 12.22 | 12.56 | 12.65 | 12.68 | 12.68 | 12.68 |
| Gain ff_hot | -5.95 | 0.27 | 4.06 | 6.61 | 8.10 | 8.81 | 9.11 | 9.24 | 9.29 | 9.33 |
| Share tt | 66.5 | 80.9 | 91.4 | 97.1 | 99.20 | 99.80 | 99.951 | 99.988 | 99.9971 | 99.9993 |
| Share ss_cold | 68.2 | 83.4 | 93.7 | 98.5 | 99.76 | 99.964 | 99.9948 | 99.9993 | 99.9999 | 100.0000 |
| Share ff_hot | 65.5 | 79.3 | 89.7 | 95.9 | 98.6 | 99.55 | 99.86 | 99.958 | 99.987 | 99.9962 |

![LO sweep](doc/lo_sweep.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFP, RFN | input | RF from a 100 ohm differential source, AC-coupled and terminated on chip |
| LOP, LON | input | LO at 2.4 GHz, 0.35 V differential peak, open-circuit, from 100 ohm (0.175 V peak a side), square, 20 ps edges, AC-coupled on chip |
| IFP, IFN | output | IF, 1 pF load on each side |
| IREF | input | Reference current of 20 uA, sunk into the pin from VDD |
| EN | input | Enable, active high, CMOS levels |
| TRIM5 to TRIM0 | input | DAC code, offset binary, 32 is the null |

Each code step raises V(IFP) - V(IFN) by one LSB. There is no on-chip logic,
so no logic bench, reset test or OpenROAD flow applies.

## Model

`model/henmo_mixer.va` is a tanh transconductor with one pole, times the
steering of a square-law switch, into loads that hold the IF common mode and
difference, with the trim DAC as currents, the reference current's scaling,
the loads' and an input noise, an LO leakage and a first-order enable.
`model/henmo_model.spice` wraps it in the kit's coupling capacitors and
terminations with the pins of the macro. `make osdi` compiles it with
OpenVAF into build/model/henmo_mixer.osdi, which is never committed. The
model bench (`henmo.modelbench`) fits the card at each corner to the
extracted leaves with the LO running, then runs the same comparison decks
(`henmo.modelcompare`) on the transistors and on the model and prints each
difference as a row. `make cards` copies the three cards into model/cards.
The datasheet gives the cards, every comparison and what the model leaves
out.

## The I/Q pair

A receiver with a 20 MHz IF sees the image at 2.38 GHz on the same IF as the
wanted 2.42 GHz, so a single mixer cannot serve it alone. The I/Q pair,
`henmo_iq` in circuit/henmo_iq.spice, puts two of the drawn cores and DACs
on one RF input and drives their quads in quadrature from one LO divider, so
that a complex IF filter after it can reject the image by the pair's
balance. Its three new blocks are schematics with estimated wire loads:

- `henmo_iqbias` is the bias block's groups for two channels. One reference
  sets VBN for both tails, the divider's tails and the bleed and DAC
  mirrors. The Q core's reference unit takes no current and stays a dummy in
  its tail rows. One RF network (1 pF and 74 ohm to VRF a side) feeds both
  pairs' gates, and one VLO feeds the four quad gate nodes through 54 kohm
  of rhigh each.
- `henmo_lodiv` takes LO2 through 0.5 pF coupling capacitors onto the clock
  pairs of two CML latches in a master-slave loop (16 tail units each, 1.5
  kohm loads). The master gives the I LO and the slave the Q LO, a quarter
  LO period later. Each of the four LO lines is a fixed-current input stage
  AC-coupled from a latch output, a self-biased predriver and a driver that
  rests at mid-rail, coupled to its quad gate node through 26 fF, which with
  about 63 fF of quad gate and wiring gives 0.32 to 0.35 V differential peak
  at the gates about VLO.
- EN turns off the bias, the divider tails (through a switch in each tail's
  drain) and the lines.

```
                      LO2P  LO2N
                        │     │  0.5 pF
                  ┌─────┴─────┴─────┐
                  │ master ──► slave│  CML latches, clocked in opposite phases
                  │   ▲    crossed  │  the slave's output back into the master
                  │   └─────────────┘
                  │  MP MN     SLP SLN
                  │  4 CMOS LO lines, 26 fF each
                  └──┬───┬──────┬───┬──┘
               LOIP LOIN      LOQP LOQN   54 kohm each to VLO
                     │            │
   RFP ─┤├─┬─ RFPG ──┼──────┬─────┼────── both pairs' gates, 74 ohm to VRF
   RFN ─┤├─┼─ RFNG ──┼──────┼─────┼──
           │   ┌─────┴────┐ │ ┌───┴──────┐
           │   │ core I   │ │ │ core Q   │  drawn henmo_core
           │   │ + DAC I  │ │ │ + DAC Q  │  drawn henmo_dac
           │   └──┬────┬──┘ │ └──┬────┬──┘
           │    IFIP  IFIN  │  IFQP  IFQN
     henmo_iqbias: IREF reference, VBN for both tails, VBP, VBD, VRF, VLO, EN
```

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFP, RFN | input | RF from a 100 ohm differential source, shared by both channels |
| LO2P, LO2N | input | LO at twice the mixing frequency, 4.6 to 5.0 GHz, 0.2 to 0.6 V differential peak, open-circuit, from 100 ohm, square, 20 ps edges, AC-coupled on chip |
| IFIP, IFIN, IFQP, IFQN | output | I and Q IF, 1 pF load on each side |
| IREF | input | 20 uA, as in the single macro |
| EN | input | Enable for both channels and the divider |
| TRIMI5 to TRIMI0, TRIMQ5 to TRIMQ0 | input | One trim code per channel, offset binary |

signoff/henmo_iq.toml (kind models) includes the locked
signoff/henmo_iq.limits.toml and simulates the extracted core and DAC, each
used twice, with the bias and divider from their schematics, in every bench
but the swing bench (below). It runs in CI.
`make iq-seeds` runs the pair's rows on ten mismatch samples outside CI
(doc/iq_seeds.rst). A symmetric divider does not start in ngspice without a
push, since ngspice adds no noise. Each bench leaves the operating point at
the balanced point, where the LO lines rest at mid-rail, and puts 1.25 fC on
each master output in opposite signs 50 ps in, 25 mV on 50 fF
(bench/iq_start.inc). The enable bench repeats that push every 10 ns for
100 ns from EN and the settling bench for 150 ns, and the sign picks the
start state.

Results of the CI run on a clean clone of commit 267728b here on 26
December 2026 (signoff/henmo_iq.toml). Source gives what was simulated.
In rows marked extracted the cores and DACs are extracted with capacitance
and the bias block and divider are schematics. Rows marked schematic come
from the swing bench, which builds each channel's stack from the block files
as the single macro's swing bench does (Results, above). A row taken at
several codes or LO2 points gives its worst. Bold misses its bound and stands
in signoff/pending with its attempts; the datasheet's I/Q pair section says
why.

| Figure | Bound | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Gain, I channel, 2.42 GHz (dB) | at least 6 | 10.65 | 12.23 | 9.22 | extracted |
| Gain, Q channel, 2.42 GHz (dB) | at least 6 | 10.69 | 12.19 | 9.28 | extracted |
| Gain, I channel, least over 2.30 to 2.50 GHz (dB) | at least 8 | 8.63 | -- | -- | extracted |
| Gain, Q channel, least over 2.30 to 2.50 GHz (dB) | at least 8 | 8.62 | -- | -- | extracted |
| Image rejection (dB) | at least 35 | 48.9 | 49.6 | 49.1 | extracted |
| Image rejection, worst of three mismatch samples (dB) | at least 30 | 36.2 | -- | -- | extracted |
| Quadrature error (deg) | at most 1 | 0.31 | 0.28 | 0.04 | extracted |
| Gain match (dB) | at most 0.2 | 0.041 | 0.039 | 0.061 | extracted |
| Division ratio, LO2 4.6 to 5.0 GHz at 0.2 and 0.6 V | 1.99 to 2.01 | 2.000 | 2.000 | 2.000 | extracted |
| LO at the quad gates, least over the LO2 range (mV) | at least 300 | 364 | **147** | 367 | extracted |
| LO at the quad gates, least (codes 0, 32, 63) (mV) | at least 300 | 343 | 322 | 344 | schematic |
| LO at the quad gates, largest (codes 0, 32, 63) (mV) | at most 380 | 344 | 324 | 346 | schematic |
| LO 10 to 90% edge at the quad gates (ps) | at most 40 | **49.5** | **108.4** | **44.3** | schematic |
| Stack margin, I channel, -16 dBm (codes 0, 32, 63) (mV) | at least 0 | 54.5 | **-3.1** | 77.9 | schematic |
| Stack margin, Q channel, -16 dBm (codes 0, 32, 63) (mV) | at least 0 | 55.1 | **-2.2** | 77.4 | schematic |
| Least quad current (uA) | at least 0 | 89.4 | 89.2 | 98.3 | schematic |
| Supply, both codes at 63 (mA) | at most 4 | **4.348** | -- | -- | extracted |
| LO feedthrough at 2.4 GHz (dB) | at most -35 | -104.6 | -99.4 | -103.8 | extracted |
| LO2 feedthrough at 4.8 GHz (dB) | at most -35 | -95.2 | -86.6 | -93.2 | extracted |
| Start-up from EN, first state (IF and divider) (ns) | at most 600 | 456.1 | 484.7 | 429.5 | extracted |
| Divider start from EN, second state (ns) | at most 600 | 65.2 | 82.9 | 50.0 | extracted |
| Supply with EN low (uA) | at most 40 | 0.39 | 0.00 | 12.38 | extracted |

## Running it

You need the `signoff` command, which is the project's sign-off tool and is
installed on the design machines, together with ngspice 45, OpenVAF,
KLayout with the IHP SG13G2 PDK under `$PDK_ROOT`, and Magic for the
extraction that signoff runs. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, `signoff/pending`.

Set up and run the main job, the typical-corner benches, each printing its
figures:

    make setup typical

The benches simulate the drawn leaves, so `make typical` first builds them
and extracts the core (`make layout`, `make extract`) and compiles the model
(`make osdi`). Every bench runs even when one misses a row, and make then
exits non-zero.

Run the tests:

    make test

`make signoff` builds the leaves, extracts the core, compiles the model and
runs every configuration in signoff/ at every corner, as `.ci/run` does.
`.ci/run` prints its wall time and core-minutes last. It runs the models
configurations of the macro and of the I/Q pair beside the others, because
their last benches leave cores idle.
A clean clone of commit 267728b took 1675 s (28 minutes) of wall time and
209.1 core-minutes here on 8 cores, with no other simulation running. The
two models configurations' benches and faults take most of that, the I/Q
pair's start-up bench being the longest single run (about 10 minutes a
corner), and the other five configurations run beside them.
`make rules` measures two of the kit's rules on each drawn leaf with the
project's own script (LU.b, and the space beside a wide line), and `make
pictures` redraws the layout pictures in doc/. `make plots` redraws the
datasheet plots from the models run, and
`make crossings` runs the shortest benches at the crossings that the sign-off
corners leave out (doc/crossings.rst). `make gain-rc` and `make supply-rc`
run the gain at 2.42 and 2.50 GHz and the supply with all three leaves
extracted with resistance, `make macro-rc` runs the offset and the supply on
the whole macro extracted with resistance, and `make coupling` prints the
bias block's mirror coupling. `make cards` copies the model cards of the last
sign-off run into model/cards. `make records` runs the longer model
records from the last sign-off run (doc/records.rst). `make iq-seeds` runs
the I/Q pair's rows on ten mismatch samples (doc/iq_seeds.rst).

## Layout of the project

| Path | Contents |
|---|---|
| circuit/ | One SPICE subcircuit a block, the I/Q pair's top, bias and divider among them, and the script that types out the DAC's units |
| bench/ | ngspice testbenches, the shared stimuli of the macro and of the I/Q pair, and the configurations of the crossings, of the runs on resistance and of the pair's ten samples |
| layout/ | The scripts of the three drawn leaves and their groups, the macro's script and its LEF writer, the edges where the leaves meet, the finger reduction, the rule script, the mirror coupling check, the pictures |
| henmo/ | Measurements, the I/Q pair's measurements, the trim search, the trim benches of the macro and of the pair, the model bench and fit, the model's comparison with the transistors, and records |
| model/ | The Verilog-A model, its wrapper with the input network, and the fitted cards |
| signoff/ | The locked limits, the models configurations of the macro and of the I/Q pair, one configuration for each drawn leaf and for the macro, the configuration on resistance, and the pending list |
| tests/ | Unit tests, and the planted faults under tests/faults |
| doc/ | Datasheet, design review, design failures, crossings, the I/Q pair's ten-sample records, model records and plots |
