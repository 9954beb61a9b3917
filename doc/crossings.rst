Crossings
=========

The sign-off corners pair slow transistors with cold, low supply and high
resistors, and fast ones with hot, high supply and low resistors. The ranges
of the specification allow other combinations. ``make crossings`` runs the
shortest benches once at four of them, from a configuration of the project's
own, bench/crossings.toml, and the swing bench at DAC codes 0 and 63 at the
sign-off corners. It writes build/crossings.log. Nothing here runs in CI.

The figures below are from ``make crossings`` on the three drawn leaves,
extracted as in CI, and run once here on 26 December 2026 with the stack
benches' DAC of one device a bit. It took 9 minutes of wall time with nothing
else running. The earlier run, with a device a unit in the stack DAC, gave the
same figures at code 32 and at the four crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - wcs
   * - ss_cold_high
     - ss
     - 1.32
     - -40
     - bcs
   * - tt_low
     - tt
     - 1.08
     - 27
     - typical
   * - tt_high
     - tt
     - 1.32
     - 27
     - typical

The gain, 1 dB and DAC benches simulate the three extracted leaves. The swing
bench builds the stack from the block files with the extracted core's wire
loads, and the bias block extracted. The stack margin is the least Vds -
Vdsat of the tail, the pair and the quad at -16 dBm, and the plan budgets 25
mV for it.

.. list-table::
   :header-rows: 1

   * - Where
     - Stack margin (mV), codes 32 / 0 / 63
     - Quad current (uA)
     - Gain (dB)
     - 1 dB point (dBm)
     - LSB (mV), range (mV), DNL (LSB)
   * - ff_hot_low
     - -39.8 / -37.6 / -45.0
     - 77.1
     - 10.21
     - -13.49
     - 1.78, 55.5, 0.010
   * - ss_cold_high
     - 61.1 / 61.1 / 61.0
     - 91.5
     - 11.26
     - -11.52
     - 1.43, 44.8, 0.020
   * - tt_low
     - 10.8 / 12.8 / 8.5
     - 88.9
     - 10.57
     - -12.58
     - 1.58, 49.4, 0.014
   * - tt_high
     - 74.2 / 74.3 / 74.2
     - 67.9
     - 10.59
     - -12.57
     - 1.61, 50.3, 0.019
   * - tt
     - 55.6 / 55.7 / 55.5
     - 77.1 or more
     -
     -
     -
   * - ss_cold
     - 25.8 / 25.8 / 19.0
     - 78.4 or more
     -
     -
     -
   * - ff_hot
     - 83.9 / 85.6 / 81.5
     - 85.9 or more
     -
     -
     -

The code 32 figures at the sign-off corners are the headroom row of the CI
run, and the codes 0 and 63 figures are from ``make crossings``.

At the sign-off corners the codes also run on the ten mismatch samples of the
headroom_samples row. At codes 0 and 63 the worst sample keeps 38.8 mV at tt
and 72.4 mV at ff_hot. At ss_cold the worst sample keeps 9.4 mV at code 0,
and at code 63 three of the ten samples miss, the worst by 42.9 mV (sample
4). The stack DAC's one device a bit draws other mismatch values than the
device a unit did, where one sample missed by 32.6 mV, and the first drawing
had three samples miss by up to 16.6 mV. Every sample is forced
to code 63 there, whereas a real part only uses that code when its own offset
is near the end of the trim range.

At ff_hot_low the stack misses. The fast transistors at 85 C need the most
Vdsat, the wcs loads drop the most, and the supply is at its low end. The
pair is short by 39.8 mV at code 32 while the quad keeps 7.5 mV, and at code
63 the quad on IFN is short by 45.0 mV and the pair by 42.7 mV, so no
placement of VLO mends it. The first circuit missed this crossing by 190 mV,
the second cut's VLO replica took it to 31 mV on the first drawing of the
core, and the drawn leaves read 39.8 mV. It stays on the pending list. Gain
and the 1 dB point are still met there.

At tt_low and at ss_cold with code 63 the margin is above zero but under the
25 mV budget, the pair at tt_low and the quad on IFN at ss_cold. At code 63
IFN gets none of the DAC's injection, so its load drop is 31 units larger than
at code 32. Code 63 is used only by a part whose untrimmed offset is near the
end of the trim range.

The DAC sources' own Vds - Vdsat at the IF peak at -16 dBm (the swing bench's
dac_margin_mv) is between -3 and +16 mV at these crossings at code 32. At the
large-signal IF peaks the DAC sources leave saturation for a moment. Their DC
headroom, which sets the trim, is not affected, and every DAC row is met.
