HENMO datasheet
===============

HENMO converts a 2.4 GHz band RF input to a 20 MHz IF with a double-balanced
Gilbert cell. A source-coupled NMOS pair with a mirrored tail drives an LO
switching quad into two rppd loads, and PMOS bleed sources take part of the
pair current off the quad and the loads. A 6-bit current-steering DAC at the
IF cancels the offset that mismatch leaves. All figures on this page are
from the schematic with estimated wire loads, in the sign-off run of the
models configuration (`signoff run signoff/henmo.toml`). No layout is drawn
yet.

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

Operating point at tt
---------------------

.. list-table::
   :header-rows: 1

   * - Node or device
     - Value
   * - Tail current
     - 0.90 mA (50 units of the reference device, short by the mirror's drain voltage)
   * - Pair gm, each device
     - 7.0 mS at 0.45 mA
   * - Bleed, each side
     - 0.1 mA
   * - IF common mode at code 32
     - 0.80 V
   * - VRF, VLO
     - 0.68 V, 0.88 V
   * - Supply current
     - 1.21 mA, reference and DAC included

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Conversion gain at 2.42 GHz (dB)
     - 9.65
     - 11.21
     - 8.06
     - 6 or more
   * - Least gain over 2.30 to 2.50 GHz (dB)
     - 8.23
     -
     -
     - 8 or more at tt
   * - Trim LSB, worst of 10 samples (mV)
     - 1.76
     - 1.61
     - 1.85
     - 2 or less
   * - Trim range, worst of 10 samples (mV)
     - 48.9
     - 43.8
     - 52.1
     - 40 or more
   * - Worst DNL (LSB)
     - 0.13
     - 0.16
     - 0.12
     - 0.5 or less
   * - Residual offset after trim (mV)
     - 0.85
     -
     -
     - 1 or less
   * - Offset with the typical code held (mV)
     - 0.85
     - 1.18
     - 1.54
     - 3 or less
   * - Untrimmed offset, worst of 10 samples (mV)
     - 6.25
     -
     -
     - reported
   * - LO-to-IF feedthrough, worst sample (dB)
     - -42.4
     - -42.8
     - -42.2
     - -35 or less
   * - Supply current at 1.2 V (mA)
     - 1.19
     -
     -
     - 1.3 or less
   * - Stack headroom at -16 dBm (mV)
     - -42
     - -95
     - +4
     - 0 or more, missed
   * - Least quad current at -16 dBm (uA)
     - 7.4
     - -23.8
     - 32.2
     - 0 or more, missed
   * - DSB noise figure, estimate (dB)
     - 8.5
     - 8.1
     - 8.7
     - 14 or less (stretch)

The stack headroom is missed at tt and at the slow corner. At -16 dBm the IF
swings far enough to take the quad out of saturation at the IF trough, and
at the slow corner the pair current dips under the bleed at the RF peaks, so
the quad cuts off. Both rows are on the pending list.

The noise figure is an estimate. The bench runs .noise at 20 MHz with the
quad gates held in each state, divides the input-referred noise by that of
the 100 ohm source, averages the two states and counts 2 (2/pi)^2 of the
source noise as the two sidebands of a hard-switched mixer. During that
evaluation the RF coupling caps are bypassed, so that the 4 kohm gate
resistors are shunted by the source as they are at 2.4 GHz.

.. image:: rf_sweep.png

.. image:: lo_sweep.png

Both plots are drawn by doc/plots.py from the values of that run
(``make plots``). The dotted line marks the chosen LO amplitude.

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
