Crossings
=========

The sign-off corners pair slow transistors with cold, low supply and high
resistors, and fast ones with hot, high supply and low resistors. The ranges
of the specification allow other combinations. ``make crossings`` runs the
shortest benches once at four of them, from a configuration of the project's
own, bench/crossings.toml, and the swing bench at DAC codes 0 and 63 at the
sign-off corners. It writes build/crossings.log. Nothing here runs in CI.

The figures below are from the first drawing of the core, with the bias block
and the DAC as schematics. The crossings were not run again after the core
was redrawn and the bias block and DAC were drawn, so they stay listed as
open.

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

The gain, 1 dB and DAC benches simulate the extracted core with the bias and
DAC blocks as schematics. The swing bench builds the stack from the block
files with the extracted core's wire loads. The stack margin is the least
Vds - Vdsat of the tail, the pair and the quad at -16 dBm, and the plan budgets
25 mV for it.

.. list-table::
   :header-rows: 1

   * - Where
     - Stack margin (mV), codes 32 / 0 / 63
     - Quad current (uA)
     - Gain (dB)
     - 1 dB point (dBm)
     - LSB (mV), range (mV), DNL (LSB)
   * - ff_hot_low
     - -31.1 / -29.0 / -54.5
     - 73.7
     - 10.34
     - -13.47
     - 1.79, 55.7, 0.010
   * - ss_cold_high
     - 61.0 / 61.0 / 60.9
     - 90.5
     - 11.24
     - -11.53
     - 1.42, 44.5, 0.021
   * - tt_low
     - 16.0 / 17.8 / 13.7
     - 87.1
     - 10.63
     - -12.57
     - 1.58, 49.4, 0.014
   * - tt_high
     - 70.4 / 70.5 / 70.3
     - 65.8
     - 10.64
     - -12.58
     - 1.61, 50.3, 0.019
   * - tt
     - 52.7 / 52.8 / 52.6
     - 75.3 or more
     -
     -
     -
   * - ss_cold
     - 27.4 / 27.5 / 13.0
     - 77.4 or more
     -
     -
     -
   * - ff_hot
     - 85.0 / 85.1 / 84.9
     - 82.5 or more
     -
     -
     -

At the sign-off corners the codes also run on the ten mismatch samples of the
headroom_samples row. At codes 0 and 63 the worst sample keeps 43.9 mV at tt
and 76.0 mV at ff_hot. At ss_cold and code 63 three of the ten samples miss,
the worst by 16.6 mV, on the quad on IFN. Every sample is forced to code 63
there, whereas a real part only uses that code when its own offset is near
the end of the trim range.

At ff_hot_low the stack misses. The fast transistors at 85 C need the most
Vdsat, the wcs loads drop the most, and the supply is at its low end. The pair and the quad are short together
(pair -31.1 mV, quad -1.9 mV at code 32, and the quad on IFN -54.5 mV at code
63), so no placement of VLO mends it. The first circuit missed this crossing
by 190 mV, and the second cut's VLO replica takes it to 31 mV. It stays on
the pending list.

At tt_low and at ss_cold with code 63 the margin is above zero but under the
25 mV budget, the pair at tt_low and the quad on IFN at ss_cold. At code 63
IFN gets none of the DAC's injection, so its load drop is 31 units larger than
at code 32. Code 63 is used only by a part whose untrimmed offset is near the
end of the trim range.

The DAC sources' own Vds - Vdsat at the IF peak at -16 dBm (the swing bench's
dac_margin_mv) is between -5 and +14 mV at these crossings at code 32. At the
large-signal IF peaks the DAC sources leave saturation for a moment. Their DC
headroom, which sets the trim, is not affected, and every DAC row is met.
