HENMO datasheet
===============

HENMO converts a 2.4 GHz band RF input to a 20 MHz IF with a double-balanced
Gilbert cell. The RF is AC-coupled onto a source-coupled NMOS pair whose gates
are terminated to VRF by 74 ohm a side. The pair, with a mirrored tail, drives
an LO switching quad into two rppd loads, and PMOS bleed sources take part of
the pair current off the quad and the loads. A 6-bit trim DAC of PMOS current
sources injects into the loads and cancels the offset that mismatch leaves.
Every leaf is drawn and extracted, and a Verilog-A model fitted at each corner
can stand in for the transistors in a system simulation.

Every figure in this datasheet names its source:

- extracted: the three drawn leaves (core, bias block and DAC sources)
  extracted by Magic with their wiring capacitance, the core's parallel
  fingers merged. The wiring between the leaves stays schematic until the
  macro is assembled (Layout, below).
- schematic: the block files of the core and the DAC with the wire loads of
  the extracted core and the extracted bias block, for the benches that probe
  devices by name (swing, steer, noise).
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
     - 2.4 GHz square wave, 20 ps edges, 0.35 V differential from 100 ohm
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
     - 36.0
     - 7.0
     - 66.4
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
     - 0.575
     - 0.554
     - 0.595
     - 1 or less
     - model and extracted
   * - Model input 1 dB compression point (dBm)
     - -11.81
     - -12.16
     - -11.17
     - -16 or more
     - model
   * - Model IIP3 (dBm)
     - -2.91
     - -3.20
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
at tt in 10 MHz steps from ``make records`` (doc/records/model_rf.csv), which
was fitted to the first drawing of the core and not run again. The model
leaves out 2.40 GHz, where the IF falls to DC.

.. image:: lo_sweep.png

The LO sweep gives the conversion gain (extracted) and the least share of its
source node's current that a quad device carries with its gate held high
(schematic). The dotted line marks the chosen LO amplitude of 0.35 V.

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
capacitance on DREF, so DREF must carry no capacitor when the macro is wired.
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

model/henmo_mixer.va is a tanh transconductor, dI = im tanh(v / vm),
followed by one pole at fp for the capacitance at SP and SN, times a switch of
finite slope, s = tanh(vLO / vs), into rl and cl on each side. It adds the
output offset vos and the trim step lsb per code from 32, reads EN and the
TRIM pins as levels, and loads IREF with riref. model/henmo_model.spice wraps
it in the coupling capacitors, terminations and LO gate resistors of the
kit, with the pins of the transistor macro, so you can swap ``henmo`` for
``henmo_model``. Compile the model with ``make osdi`` (OpenVAF) and load
build/model/henmo_mixer.osdi with ``osdi`` in your .spiceinit. The model
card, ``.model henmo_fit henmo_mixer``, is written by the model bench at each
corner to henmo_fit.inc in its run folder.

The model bench takes the parameters from the transistors at its corner:

- gm at 20 MHz and at 2.42 GHz from an .ac with the quad gates held and the
  IF nodes held at their operating point, which gives fp and, with vm and
  vs, im.
- vm from the 1 dB point of a DC sweep of the gate voltage with the IF held
  (vm = A1dB / 0.713).
- vs from sweeps of the held quad gates with a gate offset of each sign.
- rl and cl from the IF impedance at 20 MHz, checked at 100 MHz.
- cin and gin from the gate current at 2.42 GHz.
- vos and lsb from operating points at codes 0, 32 and 63 in both LO states.

.. list-table:: Fitted parameters (model bench)
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - im (uA)
     - 1062
     - 1113
     - 1073
   * - vm (mV)
     - 161.7
     - 149.5
     - 172.8
   * - fp (GHz)
     - 5.08
     - 5.35
     - 4.93
   * - vs (mV)
     - 181.5
     - 168.2
     - 197.1
   * - rl (ohm)
     - 1020
     - 1119
     - 927
   * - cl (fF)
     - 295
     - 250
     - 305
   * - idc (uA)
     - 265.3
     - 283.1
     - 260.9
   * - iq (uA)
     - 605
     - 546
     - 674
   * - cin (fF)
     - 111.1
     - 114.4
     - 110.6
   * - gin (uS)
     - 271
     - 267
     - 282
   * - riref (kohm)
     - 15.4
     - 21.1
     - 11.1
   * - lsb (mV)
     - 1.598
     - 1.704
     - 1.533

vos is 0.01 mV or less at every corner, because the model bench runs without
mismatch.

.. list-table:: Model against the transistors (model bench)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Gain, transistors, extracted (dB)
     - 10.60
     - 12.65
     - 9.11
   * - Gain, model (dB)
     - 11.18
     - 13.21
     - 9.71
   * - 1 dB point, transistors, static sweep referred to the source (dBm)
     - -11.82
     - -12.19
     - -11.16
   * - 1 dB point, model (dBm)
     - -11.81
     - -12.16
     - -11.17
   * - 1 dB point, transistors, p1db bench (dBm)
     - -12.54
     - -12.88
     - -11.97

The model reads 0.55 to 0.60 dB high at every corner. Its gm and load are
taken with the quad held, and the model reproduces that held-state gain, so
the difference is what the transistors lose while the quad switches, which
the static fit of vs does not see. Over the RF band the difference stayed
between 0.35 and 0.56 dB in the records of the first drawing of the core. The model's 1 dB point is that of the
transconductor with the IF held, and lies 0.7 to 0.8 dB above the
transistors' own from the p1db bench, in which the IF is not held.

The model does not capture everything. Its compression and IIP3 do not
change with the LO amplitude, because the transconductor and the switch are
separate factors, and at LO amplitudes under 0.2 V its gain reads 1 to 3 dB
high, because vs comes from a static sweep. Enable timing, noise, LO
feedthrough and supply dependence are not modelled. The longer records are
in doc/records.rst.

Crossings
---------

The corners of the sign-off leave out some combinations that the ranges
allow. doc/crossings.rst gives the shortest benches at those crossings, run
on the three drawn leaves. At ff, 85 C and 1.08 V with wcs passives the stack
misses its margin by 39.8 mV at code 32 (the pair) and 45.0 mV at code 63
(the quad on IFN), while the gain (10.21 dB) and the 1 dB point (-13.49 dBm)
are met there. At ss_cold and code 63 one of the ten mismatch samples misses
by 32.6 mV. Both stay listed as open.

Layout
------

Every leaf of the macro is drawn from the kit's PCells by a short KLayout
script and signed off in a configuration of its own, with zero DRC errors, an
LVS match and its locked row on the extracted netlist. The leaves meet edge
to edge: the bias block's right edge faces the core's left edge, and the DAC
is placed above the core. The wiring between the leaves is not drawn yet, so
every extracted figure in this datasheet has the three leaves drawn and
extracted and the nets between them as the schematic gives them.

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
landed leaves. An earlier CI run, whose drawn geometry was the same shape for
shape with the bias block's shapes written in another order, read -0.021,
-0.027 and -0.021 mV with resistance, so take the resistance figures as good
to about 0.015 mV.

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
     - -0.009
     - -0.011
     - -0.010

The supply current at code 63 holds within 1% of its capacitance-only figure
at every corner (``make supply-rc``, run once here before the CI run).

.. list-table::
   :header-rows: 1

   * - Corner
     - Capacitance (mA)
     - Resistance (mA)
     - Difference
   * - tt
     - 1.190
     - 1.191
     - +0.08%
   * - ss_cold
     - 1.165
     - 1.166
     - +0.08%
   * - ff_hot
     - 1.253
     - 1.254
     - +0.11%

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
each leaf.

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

Magic gives a dummy finger whose source and drain are one net the whole
junction area of that net on both terminals. On the drawn core SP and SN
carry 47.1 um2 each and TAIL 205.9 um2 in the extracted netlist, of which the
dummies carry 20.5 and 66.1 um2. The silicon does not have that junction, so
the extracted figures carry about 20 fF on each of SP and SN and about 80 fF
on TAIL that the silicon will not have, and are pessimistic by that much. The
netlist is simulated as Magic writes it.
