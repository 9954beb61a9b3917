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
the sign-off run of the first drawing of the core, with the bias block and the
DAC as schematics, and were not run again on the redrawn leaves.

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
     - 5.48
     - 2.62
     - -11.84
     - -2.93
   * - 0.15
     - 8.13
     - 6.33
     - -11.84
     - -2.93
   * - 0.20
     - 9.59
     - 8.78
     - -11.83
     - -2.93
   * - 0.25
     - 10.43
     - 10.03
     - -11.83
     - -2.93
   * - 0.30
     - 10.91
     - 10.50
     - -11.84
     - -2.93
   * - 0.35
     - 11.19
     - 10.65
     - -11.81
     - -2.93
   * - 0.40
     - 11.36
     - 10.71
     - -11.81
     - -2.93
   * - 0.45
     - 11.45
     - 10.73
     - -11.82
     - -2.93
   * - 0.50
     - 11.51
     - 10.74
     - -11.82
     - -2.93

The model's 1 dB point and IIP3 do not move with the LO amplitude, because in
the model the switch only scales what the transconductor gives. The
transistors' compression at other LO amplitudes was not measured. From 0.25 V
up the model's gain is within 0.8 dB of the transistors'. At 0.2 V and under
it reads 0.8 to 2.9 dB high, because vs comes from a static sweep of the quad,
which does not give what the transistors lose with a small LO running. The
model is not meant for LO amplitudes under 0.25 V.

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
     - 9.19
     - 8.83
   * - 2.31
     - 9.52
     -
   * - 2.32
     - 9.85
     -
   * - 2.33
     - 10.16
     -
   * - 2.34
     - 10.44
     - 9.99
   * - 2.35
     - 10.70
     -
   * - 2.36
     - 10.92
     -
   * - 2.37
     - 11.10
     -
   * - 2.38
     - 11.23
     - 10.69
   * - 2.39
     - 11.31
     -
   * - 2.41
     - 11.30
     -
   * - 2.42
     - 11.21
     - 10.65
   * - 2.43
     - 11.06
     -
   * - 2.44
     - 10.87
     -
   * - 2.45
     - 10.64
     -
   * - 2.46
     - 10.37
     - 9.91
   * - 2.47
     - 10.07
     -
   * - 2.48
     - 9.74
     -
   * - 2.49
     - 9.41
     -
   * - 2.50
     - 9.06
     - 8.70

The model follows the shape of the transistors' band, set by the IF pole of
rl and cl with the 1 pF next stage, and reads 0.35 to 0.55 dB high, least at
the band edges.
