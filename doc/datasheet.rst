HENMO datasheet
===============

HENMO converts a 2.4 GHz band RF input to a 20 MHz IF with a double-balanced
Gilbert cell. The RF is AC-coupled onto a source-coupled NMOS pair whose gates
are terminated to VRF by 74 ohm a side. The pair, with a mirrored tail, drives
an LO switching quad into two rppd loads, and PMOS bleed sources take part of
the pair current off the quad and the loads. A 6-bit trim DAC of PMOS current
sources injects into the loads and cancels the offset that mismatch leaves.
The whole macro is drawn, with its pins and LEF abstract, and a Verilog-A
model fitted at each corner can stand in for the transistors in a system
simulation. An I/Q pair of two such mixers on one LO divider is built on
transistors as a first cut (I/Q pair, at the end).

Every figure in this datasheet names its source:

- extracted: the three drawn leaves (core, bias block and DAC sources)
  extracted by Magic with their wiring capacitance, the core's parallel
  fingers merged. In these figures the wiring between the leaves is
  schematic, because it is extracted only in the macro's configuration and
  in ``make macro-rc`` (Layout, below).
- schematic: the block files of the core and the DAC (one device of its
  units for each bit) with the wire loads of the extracted core and the
  extracted bias block, for the benches that probe devices by name (swing,
  steer, noise).
- model: the Verilog-A model with the fitted card of its corner, driven
  through the kit's coupling capacitors and terminations.

Unless a figure says otherwise, it comes from the sign-off run of the models
configuration, ``signoff run signoff/henmo.toml``, which ``make signoff`` and
CI make. The runs use fixed mismatch seeds, so every such run gives the same
figures.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - LO
     - 2.4 GHz, 0.35 V differential peak, open-circuit, from 100 ohm (0.175 V
       peak a side), square, 20 ps edges
   * - RF
     - 2.3 to 2.5 GHz from 100 ohm differential
   * - Reference current
     - 20 uA into IREF
   * - IF load
     - 1 pF on each side

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - RFP, RFN
     - input
     - RF, AC-coupled and terminated on chip
   * - LOP, LON
     - input
     - LO, AC-coupled on chip
   * - IFP, IFN
     - output
     - IF, 0.935 V common mode at tt
   * - IREF
     - input
     - 20 uA sunk into the pin from VDD
   * - EN
     - input
     - Enable, active high, CMOS levels
   * - TRIM5 to TRIM0
     - input
     - Trim code, offset binary, 32 is the null

Each code step raises V(IFP) - V(IFN) by one LSB. A low TRIM pin injects its
bit into IFN, and the mid-scale source injects 31 units into IFP. There is
no on-chip logic. The pins are static levels set by the receiver's control.

Operating point at tt
---------------------

The operating point comes from the swing bench at tt (schematic), and the
supply current from the supply bench (extracted).

.. list-table::
   :header-rows: 1

   * - Node or device
     - Value
   * - Tail current
     - 0.974 mA, 48 units of the reference device
   * - Bleed, each side
     - 0.190 mA
   * - IF common mode at code 32
     - 0.935 V
   * - SP and SN, tail node
     - 0.400 V, 0.180 V
   * - VRF, VLO
     - 0.713 V, 0.957 V
   * - Supply current at code 63, reference included
     - 1.190 mA

Characteristics
---------------

ss_cold is ss, 1.08 V and -40 C with wcs resistors and capacitors, and
ff_hot is ff, 1.32 V and 85 C with bcs ones. Figures on ten samples are the
worst of the ten fixed mismatch seeds. Rows marked own are the project's own
rows in the models configuration. Rows marked stretch are printed and gate
nothing.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source
   * - Conversion gain at 2.42 GHz, -50 dBm (dB)
     - 10.60
     - 12.65
     - 9.11
     - 6 or more
     - extracted
   * - Least gain over 2.30 to 2.50 GHz (dB)
     - 8.59
     -
     -
     - 8 or more at tt
     - extracted
   * - Residual offset after trim, 10 samples (mV)
     - 0.660
     -
     -
     - 1 or less
     - extracted
   * - Offset with the typical code held, 10 samples (mV)
     - 0.660
     - 0.851
     - 1.080
     - 3 or less
     - extracted
   * - Untrimmed offset at code 32, 10 samples (mV)
     - 6.68
     -
     -
     - reported
     - extracted
   * - Systematic offset, nominal, code 32 (mV)
     - 0.096
     - 0.116
     - 0.083
     - 0.3 or less (own)
     - extracted
   * - Trim LSB, 10 samples (mV)
     - 1.696
     - 1.830
     - 1.613
     - 2 or less
     - extracted
   * - Trim range, 10 samples (mV)
     - 49.0
     - 51.9
     - 47.2
     - 40 or more
     - extracted
   * - Worst DNL, 10 samples (LSB)
     - 0.136
     - 0.159
     - 0.118
     - 0.5 or less
     - extracted
   * - Least code step, 10 samples (LSB)
     - 0.864
     - 0.841
     - 0.882
     - 0 or more
     - extracted
   * - LO-to-IF feedthrough, 10 samples (dB)
     - -45.9
     - -45.6
     - -46.1
     - -35 or less
     - extracted
   * - Supply current at 1.2 V, code 63 (mA)
     - 1.190
     -
     -
     - 1.3 or less
     - extracted
   * - Stack headroom at -16 dBm (mV)
     - 55.6
     - 25.8
     - 83.9
     - 0 or more
     - schematic
   * - Stack headroom at -16 dBm, 10 samples (mV)
     - 38.9
     - 6.3
     - 74.9
     - 0 or more (own)
     - schematic
   * - Least quad current at -16 dBm (uA)
     - 77.9
     - 79.1
     - 86.7
     - 0 or more (own)
     - schematic
   * - Input 1 dB compression point (dBm)
     - -12.54
     - -12.88
     - -11.97
     - -16 or more (own)
     - extracted
   * - Model gain against the transistors (dB)
     - 0.004
     - 0.016
     - 0.046
     - 1 or less
     - model and extracted
   * - Model input 1 dB compression point (dBm)
     - -11.81
     - -12.15
     - -11.16
     - -16 or more
     - model
   * - Model IIP3 (dBm)
     - -2.93
     - -3.25
     - -2.28
     - -5 or more (stretch)
     - model
   * - Supply current with EN low (uA)
     - 0.20
     - 0.052
     - 2.64
     - 10 or less (own)
     - extracted
   * - Settling of the IF common mode after EN rises (ns)
     - 240
     - 266
     - 225
     - 500 or less (own)
     - extracted
   * - DSB noise figure, estimate (dB)
     - 11.8
     - 11.5
     - 12.2
     - 14 or less (stretch)
     - schematic

The supply row is run at code 63, where the DAC dumps every unit to VSS and
the supply current is highest.

The noise figure is an estimate, because ngspice has no periodic noise
analysis. The noise bench runs .noise with the quad gates held in each state.
The source, the terminations, the pair, the tail and the bleed are taken at
2.42 and 2.38 GHz as current into the IF nodes held at their operating point,
and converted to the IF with (2/pi)^2. The loads, the quad and the DAC are
taken at the 20 MHz IF as they are. The two held states are averaged.

.. image:: rf_sweep.png

The dots are the transistors (gain_typ row, extracted). The line is the model
at tt in 10 MHz steps from ``make records`` (doc/records/model_rf.csv), with
the card of the CI run on a clean clone of 26 December 2026. The model
leaves out 2.40 GHz, where the IF falls to DC.

.. image:: lo_sweep.png

The LO sweep gives the conversion gain (extracted) and the least share of its
source node's current that a quad device carries with its gate held high
(schematic), against the differential peak of the LO source's open-circuit
voltage. The dotted line marks the chosen LO of 0.35 V differential peak.

.. image:: p1db.png

Gain against available input power, transistors from the p1db bench
(extracted) and the model from the model bench, with each 1 dB point marked.

.. image:: dac.png

The DAC transfer and its DNL at tt on the first mismatch sample (extracted).

All plots are drawn by doc/plots.py from the run folders of the sign-off run
(``make plots``).

Enable
------

With EN low the enable inverter pulls VBN to VSS and VBP and the DAC bias to
VDD, and a switch opens the foot of the VLO divider. Every block is then off,
and the IF nodes rise to VDD through the loads. The supply current with EN low
is 0.20 uA at tt and 2.64 uA at ff_hot, from leakage. The reference pin takes
under 11 nA while EN is low, because the switch at IREF is open, so the
source that you connect to IREF must tolerate being pulled to VDD. The enable
bench feeds IREF from a PMOS mirror on its own supply for that reason.

The design has no feedback amplifier, and every bias current is mirrored from
IREF. The only loop is the reference's cascode: IREF drives VBN, the
reference unit in the core's tail rows pulls DREF, and the cascode in the bias
block between DREF and VBN closes the loop. Its second pole is set by the
capacitance on DREF, so DREF carries no capacitor. In the macro it is wired
by abutment of the bias block and the core.
No loop-gain probe was run. The enable bench shows the loop settling at every
corner. Note that the reference's cascode takes its gate from VRF, which the reference sets through the bleed
bias and the VRF replica. With VRF low, the cascode is off and IREF charges
VBN until that branch starts, so the bias always starts from IREF. The enable
bench shows the whole transition.

.. image:: enable.png

The plot gives the IF common mode, averaged over one LO period, after EN
rises with the LO running (extracted). VBN overshoots while VRF is still low,
so the tail carries more than its current for a few ns and the IF common mode
dips to 0.31 V at tt (0.44 V at ss_cold, 0.53 V at ff_hot) before it settles.
It stays within 1 mV of its final level from 240 ns after EN at tt, 266 ns at
ss_cold and 225 ns at ff_hot. A run of the same deck at tt with more nodes
saved shows the DAC bias and VLO still moving in the last part of the
settling, since they charge large gate capacitances from small currents.
Wait at least 300 ns after EN before you take a trim measurement.

Trim procedure
--------------

The code is found at production test, with the LO on at its nominal
amplitude and the RF terminated in 100 ohm.

1. Enable the mixer and wait 300 ns.
2. Set code 32 and measure the offset: average V(IFP) - V(IFN) over a whole
   number of LO periods, after the IF has settled for 8 ns. This is the
   untrimmed offset.
3. Bisect on the sign of the offset with steps of 16, 8, 4, 2 and 1.
4. Of the two measured codes that bracket the sign change, keep the one with
   the smaller offset.
5. If the search reaches code 0 or 63 without a change of sign, it reports
   itself saturated and keeps the end code.

The search is ``henmo.trim.search``. It takes the measurement as a function
of the code, so a tester calls it with its own measurement in place of the
simulator:

.. code-block:: python

   from henmo import trim

   def measure_offset(code):
       tester.set_trim(code)              # six static TRIM pins
       tester.wait(50e-9)
       return tester.average_if(periods=20)   # V(IFP) - V(IFN), in volts

   result = trim.search(measure_offset)
   print(result.code, result.residual, result.untrimmed, result.saturated)

It makes at most seven measurements. In simulation the trim bench
(``henmo.trimbench``) runs the same search at the typical corner on each
mismatch sample and then holds that code at the run's own corner, as a part
trimmed at room temperature would be.

Model
-----

model/henmo_mixer.va is a tanh transconductor, dI = k im tanh(v / (vm
k^(1 - xgm))), followed by one pole at fp for the capacitance at SP and SN,
times a switch of finite slope into the loads. k is the reference current
over 20 uA, so gm follows I(IREF) to the power xgm and every DC current and
the trim step follow it in proportion. The switch is the steering of a
square-law pair, s = x sqrt(1 - x^2 / 4) with x = vLO / vs, whole from
abs(x) = sqrt(2). Each IF side has a load of rcm to VDD for the common mode
and rl for the difference, with cl, a quad sink idc and the trim DAC as
currents (31 units and the offset vos into IFP, 63 - code units into IFN,
the rest dumped). The loads make their thermal noise and the gates an input
noise current inoise, a capacitance cft couples the LO gates into the IF,
and EN acts through a first-order state with the time constant tau. The rest
of the supply is iq. The model is continuous-time and holds no event
function. model/henmo_model.spice wraps it in the coupling capacitors,
terminations and LO gate resistors of the kit, with the pins of the
transistor macro, so you can swap ``henmo`` for ``henmo_model``. Compile it
with ``make osdi`` (OpenVAF), load build/model/henmo_mixer.osdi with
``osdi`` in your .spiceinit, and include the card of your corner,
model/cards/henmo_fit_CORNER.inc.

The model bench fits the card at each corner to the extracted leaves:

- rl and cl from 10 uA test currents at 20 and 100 MHz into the IF with the
  LO running and the RF terminated, in one 55 ns transient.
- gm at 20 MHz and 2.42 GHz from an .ac with the quad gates and the IF held,
  which gives fp, and at 18 and 22 uA of IREF, which gives xgm.
- vm from the 1 dB point of a DC sweep of the gate voltage with the IF held
  (vm = A1dB / 0.713), and im from gm, vm and the switch.
- vs from the transistors' gains at LO 0.2, 0.35 and 0.5 V: the model is
  run for ten trial values, and the least squared error is kept.
- lsb, vos, rcm, idc and iq from the IF difference, common mode and supply
  averaged over whole LO periods at codes 0, 32 and 63, with the LO running.
- cin and gin from the gate current at 2.42 GHz.
- inoise from two model noise runs, so that the model's estimate equals
  the transistors' noise estimate (the noise bench's method).
- cft from the transistors' nominal LO feedthrough, and tau from their
  enable settling.

Then the model bench runs the same comparison decks on the transistors and
on the model and prints the difference of each as a row of its own. The
gains at the band edges, at -20 and -14 dBm and at 18 and 22 uA of IREF are
predicted. The other rows compare a figure with the run that it was fitted
to: they show that one card carries all of them at once. The enable rows
hold the LO idle on both sides, where the transient takes long steps. The
transistors settle in 239.8, 266.2 and 225.1 ns with the LO idle, against
239.6, 265.9 and 225.0 ns with it running in the enable bench, at tt,
ss_cold and ff_hot.

.. list-table:: Fitted card (model bench)
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - im (uA)
     - 1018
     - 1078
     - 1013
   * - vm (mV)
     - 161.7
     - 149.5
     - 172.8
   * - fp (GHz)
     - 5.08
     - 5.35
     - 4.93
   * - vs (mV)
     - 224.4
     - 206.7
     - 242.7
   * - xgm
     - 0.843
     - 0.784
     - 0.829
   * - rl (ohm)
     - 951
     - 1043
     - 866
   * - rcm (ohm)
     - 1059
     - 1152
     - 965
   * - cl (fF)
     - 289
     - 242
     - 299
   * - idc (uA)
     - 304.2
     - 322.2
     - 301.9
   * - iq (uA)
     - 458.4
     - 400.0
     - 520.6
   * - lsb (mV)
     - 1.4918
     - 1.5908
     - 1.4348
   * - vos (mV)
     - 0.0957
     - 0.1161
     - 0.0835
   * - cin (fF)
     - 111.1
     - 114.4
     - 110.6
   * - gin (uS)
     - 272
     - 267
     - 282
   * - riref (kohm)
     - 15.38
     - 21.09
     - 11.10
   * - cft (aF)
     - 4.25
     - 2.87
     - 7.52
   * - inoise (pA/sqrt(Hz))
     - 26.2
     - 23.7
     - 28.0
   * - tau (ns)
     - 42.8
     - 46.2
     - 41.0

.. list-table:: Model against the extracted transistors (model bench)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Gain at the fit point (dB)
     - 10.60 / 10.61
     - 12.65 / 12.64
     - 9.11 / 9.16
   * - Gain at 2.30 GHz (dB)
     - 8.73 / 8.77
     - 10.31 / 10.37
     - 7.70 / 7.77
   * - Gain at 2.50 GHz (dB)
     - 8.59 / 8.64
     - 10.19 / 10.24
     - 7.56 / 7.63
   * - Gain at LO 0.2 V (dB)
     - 8.50 / 8.55
     - 11.04 / 11.11
     - 6.61 / 6.56
   * - Gain at LO 0.5 V (dB)
     - 10.71 / 10.62
     - 12.68 / 12.64
     - 9.33 / 9.17
   * - Gain at -20 dBm (dB)
     - 10.43 / 10.44
     - 12.47 / 12.45
     - 8.96 / 9.01
   * - Gain at -14 dBm (dB)
     - 9.91 / 9.97
     - 11.89 / 11.95
     - 8.50 / 8.61
   * - Gain at 18 uA of IREF (dB)
     - 9.85 / 9.84
     - 11.96 / 11.92
     - 8.37 / 8.40
   * - Gain at 22 uA of IREF (dB)
     - 11.25 / 11.31
     - 13.24 / 13.29
     - 9.75 / 9.84
   * - Trim step (mV)
     - 1.4918 / 1.4918
     - 1.5908 / 1.5908
     - 1.4348 / 1.4348
   * - Offset at code 32 (mV)
     - 0.0957 / 0.0957
     - 0.1161 / 0.1161
     - 0.0835 / 0.0835
   * - IF common mode at code 0 (V)
     - 0.9558 / 0.9560
     - 0.7912 / 0.7914
     - 1.1036 / 1.1038
   * - IF common mode at code 63 (V)
     - 0.9035 / 0.9037
     - 0.7359 / 0.7361
     - 1.0533 / 1.0535
   * - Supply at code 0 (mA)
     - 1.0846 / 1.0868
     - 1.0622 / 1.0645
     - 1.1419 / 1.1443
   * - Supply at code 32 (mA)
     - 1.1371 / 1.1370
     - 1.1134 / 1.1133
     - 1.1973 / 1.1973
   * - Supply at code 63 (mA)
     - 1.1879 / 1.1856
     - 1.1629 / 1.1606
     - 1.2510 / 1.2486
   * - Noise figure estimate (dB)
     - 11.77 / 11.77
     - 11.50 / 11.50
     - 12.18 / 12.18
   * - LO feedthrough (dB)
     - -103.6 / -103.6
     - -106.7 / -107.4
     - -98.7 / -98.1
   * - Enable settling, LO idle (ns)
     - 239.8 / 237.9
     - 266.2 / 259.3
     - 225.1 / 224.9

.. list-table:: Model rows, magnitude of the difference (model bench)
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - Bound
   * - Gain, fit point
     - 0.004
     - 0.016
     - 0.046
     - 0.2 dB
   * - Gain, 2.30 GHz
     - 0.041
     - 0.053
     - 0.069
     - 0.2 dB
   * - Gain, 2.50 GHz
     - 0.044
     - 0.056
     - 0.071
     - 0.2 dB
   * - Gain, LO 0.2 V
     - 0.045
     - 0.065
     - 0.050
     - 0.2 dB
   * - Gain, LO 0.5 V
     - 0.091
     - 0.036
     - 0.158
     - 0.2 dB
   * - Gain, -20 dBm
     - 0.007
     - 0.011
     - 0.048
     - 0.2 dB
   * - Gain, -14 dBm
     - 0.065
     - 0.060
     - 0.101
     - 0.2 dB
   * - Gain, 18 uA
     - 0.018
     - 0.045
     - 0.023
     - 0.2 dB
   * - Gain, 22 uA
     - 0.055
     - 0.045
     - 0.096
     - 0.2 dB
   * - Trim step (%)
     - 9.7e-05
     - 0.00017
     - 0.00029
     - 2 %
   * - Offset at code 32 (mV)
     - 1.8e-06
     - 1e-06
     - 2.6e-06
     - 0.1 mV
   * - Supply, code 0 (%)
     - 0.21
     - 0.22
     - 0.21
     - 2 %
   * - Supply, code 32 (%)
     - 0.01
     - 0.01
     - 0.01
     - 2 %
   * - Supply, code 63 (%)
     - 0.19
     - 0.20
     - 0.19
     - 2 %
   * - Noise estimate (dB)
     - 1.3e-06
     - 1.8e-06
     - 1.1e-06
     - 1 dB
   * - Feedthrough (dB)
     - 0.02
     - 0.68
     - 0.67
     - 3 dB
   * - Enable settling (%)
     - 0.79
     - 2.59
     - 0.09
     - 20 %

The cards and figures above are from the CI run on a clean clone of
26 December 2026, and model/cards holds the same three cards. The model's
1 dB point is -11.81, -12.15 and -11.16 dBm against the transistors' own
static -11.82, -12.19 and -11.16 dBm, and its IIP3 is -2.93, -3.25 and
-2.28 dBm. In that run one 55 ns transient of the model took 32 to 42 times
less time than the same on the extracted transistors, timed under CI's load.

The model leaves out:

- Mismatch. vos is the nominal offset of the drawn leaves, so the model
  gives no untrimmed offset spread, no trim code and no DAC nonlinearity.
- Compression and IIP3 against the LO amplitude. The transconductor and the
  switch are separate factors, so both stay where they are at every LO
  amplitude, and the gain under 0.2 V of LO reads 0.5 to 0.9 dB high
  (doc/records.rst).
- Noise beyond the white estimate with the quad held: no flicker noise and
  no noise folded by the switching.
- The feedthrough of a real part. cft reproduces the nominal feedthrough of
  about -100 dB, while mismatch takes the transistors' to -46 dB in the
  feedthrough row.
- The enable's own shape and the currents with EN low. EN acts through one
  time constant, which reaches the measured settling, and the loads hold
  the IF at VDD with EN low.
- Temperature and supply within a corner. Each card holds at its own
  corner, and the supply current does not follow VDD.
- The quad's gate capacitance on the LO port. vs is fitted against the LO
  at the pins through the 100 ohm source, so a different LO source will
  change the swing at the gates more than the model shows.

Crossings
---------

The corners of the sign-off leave out some combinations that the ranges
allow. doc/crossings.rst gives the shortest benches at those crossings, run
on the three drawn leaves. At ff, 85 C and 1.08 V with wcs passives the stack
misses its margin by 39.8 mV at code 32 (the pair) and 45.0 mV at code 63
(the quad on IFN), while the gain (10.21 dB) and the 1 dB point (-13.49 dBm)
are met there. At ss_cold and code 63 three of the ten mismatch samples
miss, by up to 42.9 mV. The stack also misses its margin at ss, 85 C and
1.08 V with wcs passives, a crossing that ``make crossings`` does not run.
All three stay listed as open.

I/Q pair
--------

The I/Q pair, ``henmo_iq``, puts two drawn cores and DACs on one RF input
and drives their quads in quadrature from one LO divider, so that a complex
IF filter can reject the image at 2.38 GHz that a 20 MHz IF puts on the
wanted 2.42 GHz. Its pins and blocks are in the README. The shared bias
block and the divider are schematics with estimated wire loads. In the rows
marked extracted the cores and DACs are their extracted netlists. The rows
marked schematic come from the swing bench, which builds each channel's
stack from the block files with the extracted core's wire loads, as the
single macro's swing bench does. No figure of the pair holds the wiring
between its blocks. All figures below are from the CI run on a clean clone
of commit 267728b here on 26 December 2026 (signoff/henmo_iq.toml), with
LO2 at 4.8 GHz, 0.4 V differential peak, open-circuit, from 100 ohm, square
with 20 ps edges, and the RF at 2.42 GHz and -50 dBm, unless a row says
otherwise. A sine LO2 of the same peak gives less LO at the quad gates and
less gain at ss_cold than these figures.

.. list-table:: I/Q pair (rows of signoff/henmo_iq.toml)
   :header-rows: 1

   * - Figure
     - Bound
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Gain, I channel, 2.42 GHz (dB)
     - at least 6
     - 10.65
     - 12.23
     - 9.22
     - extracted
   * - Gain, Q channel, 2.42 GHz (dB)
     - at least 6
     - 10.69
     - 12.19
     - 9.28
     - extracted
   * - Gain, I channel, least over 2.30 to 2.50 GHz (dB)
     - at least 8
     - 8.63
     - --
     - --
     - extracted
   * - Gain, Q channel, least over 2.30 to 2.50 GHz (dB)
     - at least 8
     - 8.62
     - --
     - --
     - extracted
   * - Image rejection (dB)
     - at least 35
     - 48.9
     - 49.6
     - 49.1
     - extracted
   * - Image rejection, worst of three mismatch samples (dB)
     - at least 30
     - 36.2
     - --
     - --
     - extracted
   * - Quadrature error (deg)
     - at most 1
     - 0.31
     - 0.28
     - 0.04
     - extracted
   * - Gain match (dB)
     - at most 0.2
     - 0.041
     - 0.039
     - 0.061
     - extracted
   * - Division ratio, LO2 4.6 to 5.0 GHz at 0.2 and 0.6 V
     - 1.99 to 2.01
     - 2.000
     - 2.000
     - 2.000
     - extracted
   * - LO at the quad gates, least over the LO2 range (mV)
     - at least 300
     - 364
     - **147**
     - 367
     - extracted
   * - LO at the quad gates, least (codes 0, 32, 63) (mV)
     - at least 300
     - 343
     - 322
     - 344
     - schematic
   * - LO at the quad gates, largest (codes 0, 32, 63) (mV)
     - at most 380
     - 344
     - 324
     - 346
     - schematic
   * - LO 10 to 90% edge at the quad gates (ps)
     - at most 40
     - **49.5**
     - **108.4**
     - **44.3**
     - schematic
   * - Stack margin, I channel, -16 dBm (codes 0, 32, 63) (mV)
     - at least 0
     - 54.5
     - **-3.1**
     - 77.9
     - schematic
   * - Stack margin, Q channel, -16 dBm (codes 0, 32, 63) (mV)
     - at least 0
     - 55.1
     - **-2.2**
     - 77.4
     - schematic
   * - Least quad current (uA)
     - at least 0
     - 89.4
     - 89.2
     - 98.3
     - schematic
   * - Supply, both codes at 63 (mA)
     - at most 4
     - **4.348**
     - --
     - --
     - extracted
   * - LO feedthrough at 2.4 GHz (dB)
     - at most -35
     - -104.6
     - -99.4
     - -103.8
     - extracted
   * - LO2 feedthrough at 4.8 GHz (dB)
     - at most -35
     - -95.2
     - -86.6
     - -93.2
     - extracted
   * - Start-up from EN, first state (IF and divider) (ns)
     - at most 600
     - 456.1
     - 484.7
     - 429.5
     - extracted
   * - Divider start from EN, second state (ns)
     - at most 600
     - 65.2
     - 82.9
     - 50.0
     - extracted
   * - Supply with EN low (uA)
     - at most 40
     - 0.39
     - 0.00
     - 12.38
     - extracted

The rows in bold miss their bounds and stand in signoff/pending with their
attempts: the LO's 10 to 90% edge at the quad gates (49.5, 108.4 and 44.3
ps against 40 ps), the LO at the quad gates at ss_cold with 0.2 V of LO2
(147 mV at 5.0 GHz and 284 mV at 4.8 GHz against 300 mV), each channel's
stack margin at ss_cold (-3.07 and -2.24 mV at code 63, -1.08 and -0.85 mV
at code 32), and the supply (4.348 mA against 4.0 mA, the lines taking 1.27
mA against the plan's 0.7). The three come from one cause: CMOS lines held
near the plan's current budget are slow at ss_cold, and the design failures
give the three attempts on them. The LO gate resistors' time constant is
seven LO periods at ff_hot, under the plan's ten; longer resistors cost
stack margin at ss_cold and were not kept. Gain, image rejection,
quadrature, gain match, division at every point of the LO2 range,
feedthrough, start-up and the off current are met at every corner.

The image rejection is taken from one transient: the complex IF I + jQ holds
the wanted line at -20 MHz and the image at +20 MHz, since the Q LO lags the
I LO by a quarter period. The quadrature error is the phase of the Q IF
against the I IF less 90 degrees, and the gain match their amplitude ratio.
The divider fault of the configuration (one master load drawn at 1.0 kohm
for 1.5 kohm) takes the image rejection to 30.0, 18.9 and 41.1 dB at tt, ss_cold and
ff_hot in the CI run's fault check, which runs the configuration's image
rejection row on a patched copy of the project and reads it failing.

The start-up is judged in both start states. The settling bench runs 620 ns
from EN in the first state and reads when both IF common modes, averaged
over one LO period, stay within 1 mV of their level over the last 50 ns, and
when the divider divides from then to the end. The enable bench runs the
divider alone for 150 ns from EN in the second state. Both states are the
same waveforms one LO2 period apart: an earlier run of one long deck in both
states (pushes for 200 ns) read the IF settling at 462.3, 492.2 and 434.5 ns
at tt, ss_cold and ff_hot, the two states within 0.3 ns of each other, and
the divider's start at 65.0 and 65.2, 82.7 and 82.9, and 47.3 and 47.7 ns.

What sets the settling was read from one run of the settling deck at tt with
the bias nodes saved: the bias
starts about 100 ns after EN, when IREF has charged VBN, and the last node to
settle is VBD, the DAC bias shared by both DACs, with a time constant of
about 70 ns, since its diode's 20 uA drives the gates of both DACs' current
sources. The IF common modes follow VBD, 32 mV off their final level at
200 ns and 1 mV off at about 460 ns.

With the LO2 pins held at 0 V, the IF common mode carried about 63 mV peak
to peak at tt in a settling run that was not kept, which a still LO would
not give. Both latches are then half transparent, and a loop of two such
stages with one inversion can run on its own, but the master's output was
not probed in that run.

The rows on ten mismatch samples are outside CI (``make iq-seeds``) and are
recorded in doc/iq_seeds.rst.

Layout
------

The macro is the cell ``henmo``, 110.01 by 164.60 um (18108 um2), which
layout/henmo_macro.py assembles from the three drawn leaves. The bias block
sits at the origin, the core abuts its right edge, and the DAC sits above
the core at (33.43, 89.60), so that its CS pins drop straight onto the
core's. The area above the bias block and left of the DAC is left empty,
because the DAC's place is fixed by its CS pins. layout/lef.py writes the
abstract, build/lef/henmo.lef, from the top cell's pin shapes, with
obstructions over the rest of the metal on each layer. signoff/henmo_macro.toml
passes DRC, LVS and its LEF check, and its gain rows on the flat extracted
macro.

.. image:: henmo.png

The pins are on the macro's edges, in um from its lower left corner. RF
enters on one side, LO on another, and the IF leaves on the side away from
both, with TRIM, EN and IREF grouped above it.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Position (um)
     - Layer
   * - RFP, RFN
     - bottom
     - x 13.6 to 15.6, x 63.8 to 65.8
     - TopMetal1
   * - LOP, LON
     - left
     - y 42.7 to 44.7, y 70.7 to 72.7
     - TopMetal1
   * - IFN, IFP
     - right
     - y 61.9 to 62.5, y 62.9 to 63.5
     - Metal4
   * - TRIM5 to TRIM0
     - right
     - y 67.75, 70.96, 74.17, 77.38, 79.59 and 81.695, each 0.8 high
     - Metal2
   * - EN, IREF
     - right
     - y 88.0 to 88.4, y 88.8 to 89.2
     - Metal2
   * - VDD
     - top and right
     - x 33.43 to 34.63 and x 108.81 to 110.01 from y 89.6 to the top
       (Metal3); y 43.9 to 85.155 on the right (Metal5)
     - Metal3, Metal5
   * - VSS
     - bottom and right
     - x 35.7 to 43.7 (Metal4) and x 79.4 to 110.01 (Metal3) on the
       bottom; y 39.3 to 61.55 on the right (Metal4)
     - Metal3, Metal4

Inside the macro the bias block's and the core's Metal4 tracks meet at the
abutment, so RFPG, RFNG, LOPG, LONG, VBN, VBP and DREF need no wiring of
their own, and each gate pair stays between its grounded tracks. The CS
lines are 5.9 um straight Metal4 lines at 1.2 um pitch. VBD climbs from the
bias block's top on Metal3, then runs left along the channel above it and
up over the DAC's left column on 0.4 um Metal4 to the DAC's own VBD riser. EN and IREF run right along the same
channel on 0.4 um Metal2 to the right edge, crossing the CS lines on other
metal. VDD joins the bias block and the core on a 2 um Metal4 rail and a
Metal3 plate with 144 cuts, and reaches the DAC's two bars on Metal3. VSS
joins them on a 1.2 um Metal4 strap along the bottom edge with 144 cuts
onto the core's bottom rail. Each TRIM and EN gate keeps the antenna diode
beside it in its leaf.

What each figure in this datasheet has drawn:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Drawn and extracted
     - Wiring between the leaves
   * - signoff/henmo.toml (models)
     - each leaf extracted alone with capacitance, parallel fingers merged
     - schematic (ideal nets)
   * - signoff/henmo_macro.toml
     - the whole macro extracted flat with capacitance, fingers merged
     - extracted
   * - signoff/henmo_rc.toml
     - each leaf extracted alone with resistance and capacitance
     - schematic (ideal nets)
   * - ``make macro-rc``
     - the whole macro extracted flat with resistance and capacitance
     - extracted
   * - signoff/henmo_core.toml, henmo_bias.toml, henmo_dac.toml
     - their own leaf, the other two as schematics
     - schematic (ideal nets)

The swing, steer and noise benches build the stack from the block files with
wire loads, because they probe devices that extraction renumbers. Every
extracted netlist carries more junction on SP, SN and TAIL than the silicon
will have (the end of this section).

The leaves, one by one:

.. list-table::
   :header-rows: 1

   * - Leaf
     - Size (um)
     - Contents
   * - henmo_core
     - 29.9 x 85.3
     - Tail and reference unit, pair, bleed units, quad, loads, DAC switches
       and the TRIM antenna diodes
   * - henmo_bias
     - 79.4 x 87.6
     - Reference cascode and mirrors, the RF and LO input networks, the VLO
       replica and the EN antenna diode
   * - henmo_dac
     - 76.6 x 75.0
     - The 94 unit sources and 53 dummies in one common-centroid array

Each pin of a leaf is a labelled shape on its edge. The heights are from the
bottom of the leaf and the positions from its left side, in um.

.. list-table::
   :header-rows: 1

   * - Leaf and edge
     - Pins in order (layer, position)
   * - henmo_bias, right, and henmo_core, left
     - DREF 12.9, VBN 14.1, VSS 27.5, RFPG 29.1, RFNG 30.7, VSS 32.3, VBP
       44.4, VSS 54.75, LOPG 55.85, LONG 56.95, VSS 58.05 (Metal4)
   * - henmo_bias, top
     - VDD 34.65 (Metal3), VDD 56.83 (Metal4), VBD 57.16, EN 66.16, IREF
       68.27 (Metal3)
   * - henmo_bias, bottom
     - RFP 14.6 (TopMetal1), VSS 39.7 (Metal4), RFN 64.8 (TopMetal1)
   * - henmo_bias, left
     - LOP 43.7, LON 71.7 (TopMetal1)
   * - henmo_core, top
     - VDD 15.06 (Metal3, the whole edge), then CSR, CS5, CS4, CS3, CS2,
       CS1, CS0 from 21.06 at a 1.2 um pitch (Metal4)
   * - henmo_core, right
     - VSS 39.8 (Metal4), VDD 44.3 (Metal5), IFN 62.2, IFP 63.2 (Metal4),
       TRIM5 68.15, TRIM4 71.36, TRIM3 74.57, TRIM2 77.78, TRIM1 79.99,
       TRIM0 82.09 (Metal2)
   * - henmo_core, bottom
     - VSS 14.95 (Metal3, the whole edge)
   * - henmo_dac, bottom
     - CSR, CS5, CS4, CS3, CS2, CS1, CS0 from 67.03 at a 1.2 um pitch
       (Metal4)
   * - henmo_dac, left and right
     - VDD 37.5 on both (Metal3), VBD at the top left corner (Metal3)

Each gate pair runs between two grounded tracks on both leaves, so each line
of a pair sees the same neighbours from the coupling capacitors to the gates.
The CS pins leave the core's top edge in the order and pitch of the DAC's
bottom edge, and the TRIM pins are grouped on the core's right edge above the
IF, clear of the CS bus. Each TRIM and EN gate has the kit's P+ antenna diode
(dpantenna, 0.78 by 0.78 um, its NWell on VDD) beside it in the leaf that
holds the gate.

.. image:: henmo_core.png

The core is stacked from the bottom up. Two rows of tail units sit under
the pair, each row two halves of 12 units with one slot between them. The
reference unit fills the slot of the lower row, on the tail's own source bus,
and a dummy fills the slot of the upper row. DREF reaches the reference
drain on a Metal4 line of its own that carries only the 20 uA reference
current, so the tail and its reference see one source level and the mirror
ratio no longer follows the VSS wiring of either leaf. The pair is one row in
A B B A order with a dummy at each end. The bleed units sit between the pair
and the quad, so that SP and SN rise from the pair through the bleed to the
quad on two Metal3 risers that are mirror images. The quad is two rows, M1 M2
M2 M1 over M4 M3 M3 M4, with dummies at the row ends, and its source buses
are fed along their rows. The loads form a cross-coupled square (IFP at the
upper left and lower right, IFN the mirror), whose series links cross on the
axis, half on Metal2 and half on Metal3, and VDD feeds both from one stub on
the axis. Each IF port is a tap on its load's output head that carries no DC
current. Every change of layer on the IF, VDD, SP, SN and TAIL paths has four
cuts or more. The DAC switches and the TRIM diodes sit in a column beside the
loads. The pair and the quad each have a substrate ring.

With no mismatch, the LO running and code 32, the offset deck gives the IF
offsets below. The capacitance-only figures are the offset_systematic row of
the models configuration, and the figures with resistance its row in
signoff/henmo_rc.toml, both from the last CI run on a clean clone (26
December 2026). The earlier drawing's figures are from the review of the
landed leaves. Three CI runs of the same drawn geometry read -0.021, -0.009
and -0.021 mV at tt with resistance (the shapes are written in another order
from one build to the next, and Magic splits the wires differently), so take
the resistance figures as good to about 0.015 mV. The whole macro with
resistance (``make macro-rc``, run once before the CI run) reads +0.026,
+0.029 and +0.019 mV, so the wiring between the leaves moves the offset by
less than 0.05 mV.

.. list-table::
   :header-rows: 1

   * - Extraction
     - tt (mV)
     - ss_cold (mV)
     - ff_hot (mV)
   * - Earlier drawing, core with resistance
     - -5.31
     - -5.59
     - -5.27
   * - Earlier drawing, all three leaves with resistance
     - -5.67
     - not run
     - not run
   * - This drawing, all three leaves with capacitance
     - +0.096
     - +0.116
     - +0.083
   * - This drawing, all three leaves with resistance
     - -0.021
     - -0.027
     - -0.021
   * - This drawing, the whole macro with resistance (make macro-rc)
     - +0.026
     - +0.029
     - +0.019

The supply current at code 63 holds within 1% of its capacitance-only figure
at every corner, with the three leaves on resistance (``make supply-rc``,
run once in an earlier session on the same leaves) and with the whole macro
on resistance (``make macro-rc``, run once before the CI run).

.. list-table::
   :header-rows: 1

   * - Corner
     - Capacitance (mA)
     - Leaves, resistance (mA)
     - Macro, resistance (mA)
   * - tt
     - 1.190
     - 1.191 (+0.08%)
     - 1.195 (+0.42%)
   * - ss_cold
     - 1.165
     - 1.166 (+0.08%)
     - 1.171 (+0.50%)
   * - ff_hot
     - 1.253
     - 1.254 (+0.11%)
     - 1.258 (+0.38%)

Before the reference moved into the core, the same bench at tt read 1.128 mA
on capacitance, 1.102 mA with the core on resistance and 1.177 mA with the
bias block on resistance.

``make gain-rc`` runs the gain bench with all three leaves extracted with
resistance, outside CI. It took 1796 s of wall time here for the four
transients, each on one core, while ``make crossings`` ran beside it.

.. list-table::
   :header-rows: 1

   * - Corner
     - 2.42 GHz (dB)
     - 2.50 GHz (dB)
   * - tt
     - 10.52
     - 8.39
   * - ff_hot
     - 9.02
     - 7.37

The limits are 6 dB at every corner and 8 dB at tt over the band.

.. image:: henmo_bias.png

In the bias block the two RF coupling capacitors and VRF's decoupling
capacitor sit in one row along the bottom, centred and mirrored about the RF
axis, with the terminations across the axis. Each run that one gate line
meets has a grounded copy beside its partner. The LO capacitors and gate
resistors stand on the left, mirrored about the LO axis, with the VLO replica
and divider beside them. Grounded Metal5 and TopMetal1 strips lie between the
RF and LO capacitors, so that the LO does not reach a pair gate, and the same
strip lies beyond the outer LO capacitor, so that both LO plates see the same
ground. The reference group on the right holds the cascode, the mirrors and
the enable switches. The three VBN mirrors (the DAC bias sink, the bleed bias
and the tail level) return their source current on a tie of their own through
a Metal5 strap to the right-edge VSS tracks, and sit 0.21 mV above VSS with
the bias block on resistance, against 2.9 mV before.

The coupling of the gate nets, from the capacitance extraction of the bias
block alone (``make coupling``, which fails when a mirror misses), in fF:

.. list-table::
   :header-rows: 1

   * - Figure
     - Landed drawing
     - This drawing
     - Bound
   * - RFPG and RFNG in total
     - 26.41 and 23.84
     - 21.48 and 21.93
     - within 0.5
   * - RFPG and RFNG to VSS
     - 17.52 and 10.77
     - 15.83 and 15.84
     - within 0.5
   * - Largest RFPG and RFNG difference to another net
     - 2.40 (vrf)
     - 0.39 (VBN)
     - 0.5
   * - LOPG and LONG in total
     - 18.19 and 17.27
     - 22.58 and 22.47
     - within 0.5
   * - LOPG and LONG to VSS
     - 10.50 and 9.71
     - 13.31 and 13.25
     - within 0.5
   * - Largest LOPG and LONG difference to another net
     - 0.79 (VSS)
     - 0.10
     - 0.5
   * - LOP into RFP, and LON into RFN
     - 0.795 and 0
     - 0 and 0
     - within 0.05
   * - Largest LO into RF difference to the mirror
     - 0.795
     - 0.015 (LOPG into RFNG)
     - 0.05

.. image:: henmo_dac.png

The DAC array is 7 rows of 21 units at a pitch of 3.0 by 10.6 um, the outer
ring of dummies. Bit 0 sits at the centre, and every other bit is placed
point-symmetric about it, with bit 5 and the mid-scale source in alternate
places. The mid-scale source has an odd count, so one of its units sits one
place right of the centre and a dummy mirrors it. Every unit is its own
device, so that each has its own mismatch draw in simulation.

The project's rule script (``make rules``) measures two of the kit's rules on
each leaf and on the macro (CI run of 26 December 2026).

.. list-table::
   :header-rows: 1

   * - Leaf
     - Largest N+ to tie distance (LU.b, 20 um at most)
     - Least space beside a wide line
   * - henmo_core
     - 12.65 um
     - 0.250 um on Metal2 (0.240 um needed)
   * - henmo_bias
     - 11.30 um
     - 0.260 um on Metal3 (0.240 um needed)
   * - henmo_dac
     - none, PMOS only in one well
     - 0.400 um on Metal3 (0.240 um needed)
   * - henmo (the macro)
     - 12.66 um
     - 0.250 um on Metal2 (0.240 um needed)

Magic gives a dummy finger whose source and drain are one net the whole
junction area of that net on both terminals. On the drawn core SP and SN
carry 47.1 um2 each and TAIL 205.9 um2 in the extracted netlist, of which the
dummies carry 20.5 and 66.1 um2. The silicon does not have that junction, so
the extracted figures carry about 20 fF on each of SP and SN and about 80 fF
on TAIL that the silicon will not have, and are pessimistic by that much. The
netlist is simulated as Magic writes it.
