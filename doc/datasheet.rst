HENMO datasheet
===============

HENMO converts a 2.4 GHz band RF input to a 20 MHz IF with a double-balanced
Gilbert cell. The RF is AC-coupled onto a source-coupled NMOS pair whose gates
are terminated to VRF by 74 ohm a side. The pair, with a mirrored tail, drives
an LO switching quad into two rppd loads, and PMOS bleed sources take part of
the pair current off the quad and the loads. A 6-bit trim DAC of PMOS current
sources injects into the loads and cancels the offset that mismatch leaves.
The core is drawn, and every figure below says whether it comes from the
extracted core or the schematic. There is no model yet, so no figure comes
from one.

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
     - IF, about 0.94 V common mode at tt
   * - IREF
     - input
     - 20 uA sunk into the pin from VDD
   * - EN
     - input
     - Enable, active high
   * - TRIM5 to TRIM0
     - input
     - Trim code, offset binary, 32 is the null

Each code step raises V(IFP) - V(IFN) by one LSB. A low TRIM pin injects its
bit into IFN, and the mid-scale source injects 31 units into IFP.

Operating point at tt
---------------------

The operating point comes from the swing bench at tt (block schematics with
the wire loads of the extracted core), and the supply current from the supply
bench (extracted core), both in the run `signoff run signoff/henmo.toml`.

.. list-table::
   :header-rows: 1

   * - Node or device
     - Value
   * - Tail current
     - 0.974 mA, 48 units of the reference device
   * - Bleed, each side
     - 0.191 mA
   * - IF common mode at code 32
     - 0.936 V
   * - SP and SN, tail node
     - 0.400 V, 0.177 V
   * - VRF, VLO
     - 0.710 V, 0.957 V
   * - Supply current at code 63, reference included
     - 1.191 mA

Characteristics
---------------

All figures are from the run `signoff run signoff/henmo.toml` that
``make signoff`` and CI make. Extracted means the drawn core extracted by
Magic with its wiring capacitance (parallel fingers merged), with the bias and
DAC blocks as schematics. Schematic means the block files with the wire loads
of the extracted core, for the benches that probe devices by name. Figures on
ten samples are the worst of the ten fixed mismatch seeds.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source
   * - Conversion gain at 2.42 GHz, -50 dBm (dB)
     - 10.65
     - 12.69
     - 9.15
     - 6 or more
     - extracted
   * - Least gain over 2.30 to 2.50 GHz (dB)
     - 8.70
     -
     -
     - 8 or more at tt
     - extracted
   * - Residual offset after trim (mV)
     - 0.699
     -
     -
     - 1 or less
     - extracted
   * - Offset with the typical code held (mV)
     - 0.699
     - 1.038
     - 1.040
     - 3 or less
     - extracted
   * - Untrimmed offset at code 32 (mV)
     - 7.13
     -
     -
     - reported
     - extracted
   * - Trim LSB (mV)
     - 1.717
     - 1.857
     - 1.621
     - 2 or less
     - extracted
   * - Trim range (mV)
     - 45.7
     - 47.5
     - 44.4
     - 40 or more
     - extracted
   * - Worst DNL (LSB)
     - 0.140
     - 0.164
     - 0.130
     - 0.5 or less
     - extracted
   * - Least code step (LSB)
     - 0.878
     - 0.875
     - 0.883
     - 0 or more
     - extracted
   * - LO-to-IF feedthrough (dB)
     - -47.5
     - -47.1
     - -47.9
     - -35 or less
     - extracted
   * - Supply current at 1.2 V, code 63 (mA)
     - 1.191
     -
     -
     - 1.3 or less
     - extracted
   * - Stack headroom at -16 dBm (mV)
     - 52.7
     - 27.4
     - 85.0
     - 0 or more
     - schematic
   * - Stack headroom at -16 dBm, 10 samples (mV)
     - 44.0
     - 18.9
     - 76.1
     - 0 or more (own row)
     - schematic
   * - Least quad current at -16 dBm (uA)
     - 76.0
     - 78.1
     - 83.3
     - 0 or more (own row)
     - schematic
   * - Input 1 dB compression point (dBm)
     - -12.54
     - -12.90
     - -12.00
     - -16 or more (own row)
     - extracted
   * - DSB noise figure, estimate (dB)
     - 11.7
     - 11.4
     - 12.1
     - 14 or less (stretch)
     - schematic

ss_cold is ss, 1.08 V and -40 C with wcs resistors and capacitors, and
ff_hot is ff, 1.32 V and 85 C with bcs ones. The supply row is run at code 63,
where the DAC dumps every unit to VSS and the supply current is highest.

The noise figure is an estimate, because ngspice has no periodic noise
analysis. The noise bench runs .noise with the quad gates held in each state.
The source, the terminations, the pair, the tail and the bleed are taken at
2.42 and 2.38 GHz as current into the IF nodes held at their operating point,
and converted to the IF with (2/pi)^2. The loads, the quad and the DAC are
taken at the 20 MHz IF as they are. The two held states are averaged.

.. image:: rf_sweep.png

.. image:: lo_sweep.png

Both plots are drawn by doc/plots.py from the values of that run
(``make plots``). The dotted line marks the chosen LO amplitude.

Drawn core
----------

.. image:: henmo_core.png

The core is 44.1 by 74.6 um. The pair is one row in A B B A order with a
dummy at each end, over two rows of tail units. The quad is two rows, M1 M2 M2
M1 over M4 M3 M3 M4, with dummies at the row ends. The bleed units are
interleaved in one n-well, the loads are interdigitated between dummy bodies,
and the DAC switches sit in a column beside them. The drawn core has zero DRC
errors, matches its schematic in LVS, and its conversion gain (extracted, with
the bias and DAC blocks as schematics) meets 6 dB at every corner in the run
`signoff run signoff/henmo_core.toml`. The project's rule script
(``make rules``) gives a largest N+ to substrate-tie distance of 12.65 um
(LU.b, 20 um at most) and a least space beside a wide line of 0.230 um on
Metal1 (0.220 um needed).

Trim procedure
--------------

At production test you set a code, let the IF settle with the LO on and the
RF terminated, and average V(IFP) - V(IFN) over whole LO periods. The search
in ``henmo.trim.search`` takes that measurement as a function of the code.
It starts at code 32, whose result is the untrimmed offset, and bisects on
the sign with steps of 16 down to 1. Of the two measured codes that bracket
the sign change it keeps the one with the smaller offset. A search that
reaches code 0 or 63 without a change of sign is reported as saturated and
keeps the end code. It makes at most seven measurements.

In simulation the trim bench (``henmo.trimbench``) runs the same search at
the typical corner on each mismatch sample and then holds that code at the
run's own corner, as a part trimmed at room temperature would be.

Crossings
---------

The corners of the sign-off leave out some combinations that the ranges
allow. doc/crossings.rst gives the shortest benches at those crossings. The
stack misses its margin at ff, 85 C and 1.08 V with wcs passives, which is
listed as open.
