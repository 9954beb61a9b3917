Model records
=============

These records are too long for CI, so they run on the model. ``make records``
takes the model card that the sign-off run fitted at tt
(build/signoff/henmo/spec/model/tt/henmo_fit.inc) and the transistor values of
the same run, and writes doc/records/model_lo.csv and
doc/records/model_rf.csv with ``python3 -m henmo.records``. The tables below
are those files as written from the sign-off run of the models configuration.
Each model point is one transient on the model with the kit's coupling
capacitors and terminations, at the typical corner. The tables below are from
the CI run on a clean clone of the macro with its refitted model (26 December
2026), with the card that it fitted to the three extracted leaves.

LO amplitude
------------

The model's gain at -40 dBm, its 1 dB point and its IIP3 (two tones of
-35 dBm at 2.440 and 2.445 GHz) against the differential LO amplitude, beside
the transistors' gain from the lo_sweep_gain row (extracted).

.. list-table::
   :header-rows: 1

   * - LO (V)
     - Model gain (dB)
     - Transistor gain (dB)
     - Model P1dB (dBm)
     - Model IIP3 (dBm)
   * - 0.10
     - 3.23
     - 2.30
     - -11.83
     - -2.93
   * - 0.15
     - 6.47
     - 6.00
     - -11.83
     - -2.93
   * - 0.20
     - 8.54
     - 8.50
     - -11.83
     - -2.93
   * - 0.25
     - 9.85
     - 9.87
     - -11.83
     - -2.93
   * - 0.30
     - 10.51
     - 10.41
     - -11.82
     - -2.93
   * - 0.35
     - 10.60
     - 10.60
     - -11.81
     - -2.93
   * - 0.40
     - 10.60
     - 10.67
     - -11.80
     - -2.93
   * - 0.45
     - 10.60
     - 10.70
     - -11.82
     - -2.93
   * - 0.50
     - 10.61
     - 10.71
     - -11.85
     - -2.93

The model's 1 dB point and IIP3 do not move with the LO amplitude, because in
the model the switch only scales what the transconductor gives. The
transistors' compression at other LO amplitudes was not measured. From 0.2 V
up the model's gain is within 0.1 dB of the transistors', because vs is chosen
from their gains at 0.2, 0.35 and 0.5 V. At 0.15 V it reads 0.5 dB high and at
0.10 V 0.9 dB high, so the model is not meant for LO amplitudes under 0.2 V.

RF frequency
------------

The model's gain at -50 dBm from 2.30 to 2.50 GHz in 10 MHz steps, with the
LO at 2.4 GHz, beside the transistors' six points of the gain_typ row
(extracted). 2.40 GHz is left out, because the IF falls to DC there. The
record uses a 100 ns window, so that every IF of a multiple of 10 MHz is
coherent.

.. list-table::
   :header-rows: 1

   * - RF (GHz)
     - Model gain (dB)
     - Transistor gain (dB)
   * - 2.30
     - 8.77
     - 8.73
   * - 2.31
     - 9.08
     -
   * - 2.32
     - 9.38
     -
   * - 2.33
     - 9.66
     -
   * - 2.34
     - 9.93
     - 9.91
   * - 2.35
     - 10.16
     -
   * - 2.36
     - 10.36
     -
   * - 2.37
     - 10.52
     -
   * - 2.38
     - 10.64
     - 10.63
   * - 2.39
     - 10.71
     -
   * - 2.41
     - 10.69
     -
   * - 2.42
     - 10.61
     - 10.60
   * - 2.43
     - 10.48
     -
   * - 2.44
     - 10.31
     -
   * - 2.45
     - 10.09
     -
   * - 2.46
     - 9.85
     - 9.83
   * - 2.47
     - 9.57
     -
   * - 2.48
     - 9.27
     -
   * - 2.49
     - 8.96
     -
   * - 2.50
     - 8.63
     - 8.59

The model follows the shape of the transistors' band, set by the IF pole of
rl and cl with the 1 pF next stage, and reads 0.002 to 0.042 dB high at the
transistors' six points, most at the band edges.
