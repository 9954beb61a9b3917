Design review
=============

The plan was broken down by reviewers who had only the requirements and the
plan, and who worked concrete cases through it by arithmetic. A second pass
over the plan added the last case. Each case below held for the plan. The
table gives the fix and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - A model tanh whose current limit is the whole tail compresses 1 dB at
       about 0.1 V peak, which is -19 dBm and under the -16 dBm row.
     - high
     - The model takes Vm from the transconductor's measured 1 dB point, and
       the pair is budgeted for a 1 dB input of 0.15 V at the gates.
     - Not covered yet. The model bench that measures both points is not
       built, so model_p1db is pending.
   * - A trim search that keeps the last of the two final codes leaves up to
       1.5 mV when the first code was the nearer one.
     - high
     - henmo.trim keeps the smaller of the two measured codes that bracket the
       sign change and reports a search that saturates at 0 or 63.
     - tests/test_trim.py (nulls 0.2 and 0.8 LSB past a code, +0.3 mV at
       code 32, both signs, both ends), and the offset_trimmed row on ten
       samples.
   * - An operating point sees the coupling caps open, so an LO held through
       the pins leaves the quad balanced at every amplitude.
     - high
     - The static benches force the labelled gate nets at the bias block's
       own VLO and VRF, read from a first operating point, plus or minus half
       the held voltage.
     - The steer bench (lo_sweep_steer rises from 64% at 50 mV to 99.999% at
       500 mV at tt) and the noise bench.
   * - At -16 dBm and the slow corner the IF swings below the quad's
       saturation, which a headroom row at -50 dBm would not show.
     - high
     - The headroom row is measured with the RF at -16 dBm over an IF period,
       and PMOS bleed sources take part of the pair current off the loads.
     - The swing bench at every corner. The row is still missed and pending.
   * - At the RF sweep edges the IF is at 100 MHz, where the IF pole takes
       the gain under 8 dB.
     - medium
     - Loads of 1 kohm and an IF pole above 130 MHz, with the pair sized for
       gain at 100 MHz.
     - The gain_typ row over six RF frequencies (8.2 dB at 2.5 GHz, schematic).
   * - DAC bits made with m= share one W and L draw, so a narrow unit gives
       too much DNL between codes 31 and 32.
     - medium
     - A unit of 4 um by 8 um.
     - The dac_dnl row on ten samples at every corner.
   * - The stack margins shrink further at code 63 and at fast, 85 C and
       1.08 V with wcs resistors.
     - medium
     - The margins are budgeted at codes 0 and 63 and at that crossing.
     - Not run yet. The crossings are on the pending list.
   * - The steer row has no corner list, so it takes 30 runs, and the CI time
       was underestimated.
     - low
     - Run counts corrected.
     - The run time that .ci/run prints.
   * - The bleed and the load cannot both hold a -16 dBm input at 1.08 V.
       Less bleed means more load drop, and more bleed cuts the quad off when
       the pair current dips under it at the RF peaks.
     - high
     - None yet. The bleed was cut to 0.1 mA a side, but at ss_cold the pair
       current still dips to 0.085 mA at -16 dBm, the quad cuts off and its
       margin is -95 mV, while the gain at tt has only 0.2 dB to spare at
       2.5 GHz.
     - The swing bench and the project's own quad_current row (the least quad
       current at -16 dBm, pair current less bleed). Both it and the headroom
       row are pending.
