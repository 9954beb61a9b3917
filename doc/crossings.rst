Crossings
=========

The sign-off corners pair slow transistors with cold, low supply and high
resistors, and fast ones with hot, high supply and low resistors. The ranges
of the specification allow other combinations. ``make crossings`` runs the
shortest benches once at four of them, from a configuration of the project's
own, bench/crossings.toml, and the swing bench at DAC codes 0 and 63 at the
sign-off corners. It writes build/crossings.log. Nothing here runs in CI.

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
     - -27.7 / -25.5 / -51.1
     - 72.4
     - 10.35
     - -13.44
     - 1.79, 55.7, 0.011
   * - ss_cold_high
     - 60.4 / 60.5 / 60.4
     - 90.1
     - 11.24
     - -11.54
     - 1.42, 44.5, 0.021
   * - tt_low
     - 15.5 / 17.3 / 13.2
     - 86.6
     - 10.63
     - -12.57
     - 1.58, 49.4, 0.014
   * - tt_high
     - 67.2 / 67.3 / 67.1
     - 65.0
     - 10.63
     - -12.60
     - 1.61, 50.3, 0.019
   * - tt
     - 49.9 / 49.9 / 49.8
     - 74.6 or more
     -
     -
     -
   * - ss_cold
     - 27.2 / 27.3 / 18.2
     - 77.3 or more
     -
     -
     -
   * - ff_hot
     - 77.9 / 78.0 / 77.8
     - 80.7 or more
     -
     -
     -

At ff_hot_low the stack misses. The fast transistors at 85 C need the most
Vdsat, the wcs loads drop the most, and the supply is at its low end. The pair and the quad are short together
(pair -27.7 mV, quad +1.6 mV at code 32, and the quad on IFN -51.1 mV at code
63), so no placement of VLO mends it. The first circuit missed this crossing
by 190 mV, and the second cut's VLO replica takes it to 28 mV. It stays on
the pending list.

At tt_low and at ss_cold with code 63 the margin is above zero but under the
25 mV budget, the pair at tt_low and the quad on IFN at ss_cold. At code 63
IFN gets none of the DAC's injection, so its load drop is 31 units larger than
at code 32. Code 63 is used only by a part whose untrimmed offset is near the
end of the trim range.

The DAC sources' own Vds - Vdsat at the IF peak at -16 dBm (the swing bench's
dac_margin_mv) is between -6 and +14 mV at these crossings at code 32. At the
large-signal IF peaks the DAC sources leave saturation for a moment. Their DC
headroom, which sets the trim, is not affected, and every DAC row is met.
