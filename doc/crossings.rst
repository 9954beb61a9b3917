Crossings
=========

The sign-off corners leave out some combinations that the ranges of the
specification allow. The shortest benches were run once at those crossings
with ``make crossings``, on the schematic, and the results are kept here.
The run repeats exactly with that target, and its log is build/crossings.log.

ff_hot at 1.08 V keeps the corner's bcs resistors and capacitors, because
``signoff sim`` can move the supply and the bench parameters but not the
passive corner. The fast and hot crossing with wcs passives, and the other
passives-against-transistors crossings, have not been run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figure
     - Result
   * - ss_cold, code 0
     - swing
     - headroom -93 mV (quad), quad current -24 uA
     - missed
   * - ss_cold, code 63
     - swing
     - headroom -126 mV (quad on IFN), quad current -26 uA
     - missed
   * - ff_hot at 1.08 V, codes 0, 32 and 63
     - swing
     - headroom -73, -73 and -112 mV, tail -14 mV and pair -33 mV at code 63,
       quad current 37 uA or more
     - headroom missed
   * - ff_hot at 1.08 V
     - gain
     - 7.47 dB at 2.42 GHz
     - met (6 dB)
   * - ff_hot at 1.08 V, 10 samples
     - dac
     - LSB 1.57 mV, range 44.3 mV, DNL 0.12 LSB, least step 0.89 LSB
     - met

At fast, hot and low supply every device of the stack leaves saturation at
-16 dBm, because the lower Vth moves VRF and VLO down less than the load
drop and the swing take from the IF. These cases belong to the headroom
row, which stays pending.
