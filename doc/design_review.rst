Design review
=============

The plan was broken down by reviewers who had only the requirements and the
plan, and who worked concrete cases through it by arithmetic. Each case below
held for the plan. The table gives the fix and the test or run that covers it
now. Figures are from the schematic unless stated otherwise.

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
     - The project's p1db row measures the transistors' 1 dB point (-12.9 dBm
       at worst, extracted core), and model_p1db the model's (-12.16 dBm at
       worst, with vm from the static 1 dB point of 107 to 123 mV at the
       gates).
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
     - The steer bench (lo_sweep_steer rises from 66.6% at 50 mV to 99.9993%
       at 500 mV at tt), the DAC bench and the noise bench.
   * - At -16 dBm and the slow corner the IF swings below the quad's
       saturation, which a headroom row at -50 dBm would not show.
     - high
     - The headroom row is measured with the RF at -16 dBm over an IF period,
       and PMOS bleed sources take part of the pair current off the loads.
     - The swing bench at every corner (least 27 mV, at ss_cold).
   * - At the RF sweep edges the IF is at 100 MHz, where the IF pole takes
       the gain under 8 dB.
     - medium
     - Loads of 1 kohm and an IF pole above 130 MHz, with the pair sized for
       gain at 100 MHz.
     - The gain_typ row over six RF frequencies (8.70 dB at 2.5 GHz, extracted
       core).
   * - DAC bits made with m= share one W and L draw, so a narrow unit gives
       too much DNL between codes 31 and 32.
     - medium
     - A PMOS unit of 8 um by 2 um (4 um by 8 um in the first circuit).
     - The dac_dnl row on ten samples at every corner.
   * - The stack margins shrink further at code 63 and at fast, 85 C and
       1.08 V with wcs resistors.
     - medium
     - The margins are budgeted at codes 0 and 63 and at that crossing.
     - ``make crossings``, recorded under Crossings. The fast, hot, low-supply
       crossing with wcs passives still misses and is listed.
   * - The steer row has no corner list, so it takes 30 runs, and the CI time
       was underestimated.
     - low
     - Run counts corrected.
     - The run time that .ci/run prints.

Second cut
----------

The first circuit was simulated, and its figures changed the plan: RF
terminations at the pair's gates, a PMOS trim DAC that injects into the loads,
VLO from a replica of the load, and a rebalanced bleed, load and tail. The
revised plan went to a fresh reviewer with only the specification and the
plan, and then the DAC change to one more. The cases below are theirs, and
the cases measured on the first circuit while it was reviewed.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - The bleed and the load cannot both hold a -16 dBm input at 1.08 V.
       Less bleed leaves too much load drop, and more bleed cuts the quad off
       when the pair current dips under it at the RF peaks (first circuit:
       -95 mV of margin and -24 uA of quad current at ss_cold).
     - high
     - RF terminations of 74 ohm a side halve the gate swing, the bleed is
       held near 0.7 of the least pair current at ss_cold, and the PMOS DAC
       lowers the load drop.
     - The headroom row and the project's quad_current row at every corner
       (27 mV and 78 uA at ss_cold), and the crossings at codes 0 and 63.
   * - The transistors compress 1 dB at -17.0, -18.1 and -16.0 dBm, so no
       honest model meets -16 dBm at every corner.
     - high
     - The terminations put 0.53 of the open-circuit voltage on the gates.
     - The project's p1db row on the transistors at every corner (-12.9 dBm
       at ss_cold), and model_p1db on the model (-12.16 dBm at ss_cold).
   * - With RL of 1.0 to 1.2 kohm the IF pole takes 1.4 to 2 dB between 20 and
       100 MHz, so the band-edge gain has no room for extraction.
     - high
     - A quad at L 0.13 um (a third of the gate capacitance of 0.25 um) and
       bleed units of 1 um halve the SP and SN capacitance.
     - The gain_typ row over six RF frequencies on the extracted core.
   * - A DC fit of the model sees none of the SP and SN capacitance, so its
       gain reads about 1.5 dB high.
     - high
     - The model takes gm from an .ac at 2.42 GHz with the quad gates and the
       IF nodes held.
     - model_gain at every corner: 0.54 to 0.55 dB, model against the
       extracted core. gm at 2.42 GHz is 0.9 of its 20 MHz value, which the
       model carries as a pole at 5.0 to 5.4 GHz.
   * - A pair finger slip scales the differential current at constant
       density and moves the fitted 1 dB point by 0.3 dB at most, so it
       cannot serve as the model fault.
     - medium
     - The model fault doubles the current of every bleed unit, so one quad
       side cuts off at the RF peaks. The units are drawn in the core, and
       the models configuration simulates the extracted core, so a slip in
       the schematic of the units alone would reach no simulation, and the
       drawn rows cannot take twice the units without being redrawn. The
       slip is placed in the bleed bias instead: its sink drawn at the 12 um
       of the VBN mirror devices beside it for its own 6 um. This doubles
       the current of every unit, and of the tail-level and VRF branches
       that mirror VBP too.
     - tests/faults/bleed_bias.patch, fails = spec:model_p1db. Before it was
       added, ``signoff sim signoff/henmo.toml model`` on a patched copy gave
       a model 1 dB point of -18.1 to -19.0 dBm at the three corners (first
       drawing of the core, bias block as schematic). Since the bias block is
       drawn, the slip is drawn in its layout too and the fault's copy builds
       and extracts the leaves again; the sign-off run of the drawn leaves
       gives -17.8 to -18.9 dBm.
   * - A .noise read at the IF mis-weights the source and the terminations,
       because the 1 pF coupling capacitor is 66 ohm at 2.42 GHz and 8 kohm at
       20 MHz.
     - medium
     - The noise bench takes the source, terminations, pair, tail and bleed
       at 2.42 and 2.38 GHz as current into the held IF nodes, scaled by
       (2/pi)^2, and the loads, quad and DAC at the IF.
     - The noise stretch row (an estimate).
   * - A trim search could stop at code 1 without measuring code 0.
     - low
     - None needed. The search walks to the neighbour across the sign
       change and measures code 0 there.
     - The trim package's tests at both range ends.
   * - At ff, 85 C and 1.08 V with wcs passives the IF falls to 0.60 V while
       VLO stays near 0.84 V (first circuit: -190 mV of margin).
     - high
     - VLO is taken from a divider on a replica of the load, so it follows
       the IF common mode over supply and resistor corner.
     - The crossings configuration. The case still misses by 31 mV and is
       listed.
   * - The PMOS DAC sources have 80 to 170 mV at the IF peak at -16 dBm, not
       the 0.25 V first budgeted.
     - high
     - The budget is 0.15 V of VDD - V(IF) at DC for every code, and the swing
       bench probes the DAC sources.
     - The swing bench's dac_margin_mv figure and the DAC rows at every
       corner.
   * - At code 63 IFN gets no injection, 56 mV more load drop than at code
       32, and the DAC's headroom at code 0 caps the bleed.
     - medium
     - Margins are budgeted at codes 0 and 63.
     - The crossings configuration, swing at codes 0 and 63.
   * - The DAC sources behind the on switches load the IF nodes, up to 0.4 dB
       at the 100 MHz band edge.
     - medium
     - Units of 8 um by 2 um and bit switches scaled with the weight.
     - The gain_typ row on the extracted core.
   * - The supply grows with the dumped DAC units, so a run at code 32
       misses up to 50 uA of the worst case.
     - low
     - The supply bench runs at code 63.
     - The supply row.

Bias block as built
-------------------

The bias block grew parts that the plan does not describe: a cascode on the
tail reference with its gate on VRF, cascodes on the mirrors, a tail level
from a Vgs difference, and VLO from a divider on a load replica. The
simulation of the drawn core also merges its parallel fingers. One more fresh
reviewer had the specification, the plan and the bias block, and ran small
decks of the bias block alone.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - At ff_hot VBN is no higher than the tail level, so the reference's
       cascode sits in triode and the reference drain is 51 mV under the
       tail's. Over 13 corners of the bias block alone the mirror ratio
       spreads by 4.3%.
     - medium
     - None. At the sign-off corners the tail carries 0.958, 0.974 and
       1.019 mA (ss_cold, tt, ff_hot), within 3% of their middle.
     - The swing bench prints op_tail_ma at every corner.
   * - Mismatch in the VRF and VLO replicas, 14 to 15 mV sigma of VLO - VRF
       over 200 samples, eats the 27 mV stack margin at ss_cold, and the
       headroom row runs without samples.
     - medium
     - The VRF replica and the quad replica are twice as wide at the same
       current, which takes about a third off their sigma, and the tail
       level and the divider are set again. Scaling them four times in
       width and current would put the supply over its 1.22 mA budget.
     - The project's headroom_samples row, the swing bench on ten mismatch
       samples at every corner.
   * - VLO moves only 8 mV over the resistor corner at tt, while the IF drop
       moves about 30 mV.
     - medium
     - None. VLO is meant to take about 0.4 of the IF's moves, because the
       pair's need does not follow the loads (the window of VLO measured at
       each corner is in the design failures).
     - The crossings at ff and ss with the opposite passives.
   * - The bias is now a loop through VRF, whose start-up no run in CI
       shows. The reviewer found a loop gain of 0.075 at most, no second
       operating point, and settling about 85 ns after EN at tt, ss_cold and
       ff_hot, with VBN overshooting to 0.59 V for about 40 ns.
     - medium
     - None. With VRF low the reference cascode is off, so IREF charges VBN
       until the VRF branch has started, and the start-up always comes from
       IREF.
     - The enable bench and its enable_settle row at every corner: the IF
       common mode is within 1 mV from 229 to 268 ns after EN, after VBN
       overshoots and the IF common mode dips to 0.33 V at tt. The bench
       settles to one state at every corner. A second state was not looked
       for beyond that.
   * - The bleed bias mirror has no cascode, and its current rises by 17%
       from 1.08 to 1.32 V at ss and -40 C.
     - low
     - None. It cannot take the VRF cascode without the second, dead
       operating point, and the quad keeps 90 uA at ss_cold_high.
     - The crossings (quad current).
   * - Comments gave a divider ratio of 0.44 and a density ratio of 1:8.
     - low
     - Comments corrected to the measured ratios.
     - Not applicable.
   * - With EN low, 13 uA still flows through the VLO divider.
     - low
     - A switch at the divider's foot, on EN.
     - The enable_off row at every corner: 0.22, 0.057 and 3.58 uA with EN
       low (tt, ss_cold, ff_hot).
   * - A merged device draws the kit's length and width offsets once where
       16 fingers draw them 16 times, so the merged pair's offset sigma is
       3.3 mV against 1.8 mV, and a seed on the extracted core does not
       match the same seed on the schematic.
     - low
     - None. The offset, trim and feedthrough rows are then judged on a
       pessimistic netlist. The junction perimeters are summed with the
       areas.
     - tests/test_reduce.py (areas and perimeters in both orientations).

The drawn leaves
----------------

A review of the first drawn core and its records, with mismatch seeds and
decks of its own, found the two cases below. The core was redrawn, and the
bias block and the DAC sources were drawn, with them in view.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - With no mismatch, the LO running and code 32, the extracted core gives
       +2.24 mV at the IF at tt, against +0.003 mV for the schematic. LOPG
       couples 1.74 fF into SP and LONG 0.61 fF, mirrored on SN, because the
       LO risers run beside the source risers, and the SP and SN risers take
       different routes. The loads are four single bodies with their
       centroids 3 um apart.
     - high
     - Both LO risers stand on both sides of the quad inside its substrate
       ring, LOPG is the near gate line of both rows, and the SP and SN
       risers stand outside the ring as mirror images. Each load is two
       series segments, interdigitated A B B A between dummies. The pair and
       the quad each have a substrate ring.
     - The project's offset_systematic row (nominal, LO running, code 32,
       0.3 mV at most) at every corner in the models configuration, with
       all three leaves extracted: 0.0031, 0.0049 and 0.0062 mV at tt,
       ss_cold and ff_hot. The extracted coupling
       is in the table below.
   * - A gain record with no RF tone at all, the gain deck without its tone
       include, gave 56.3 dB from 5 uV of IF over 35 nV of residue at the
       gates, and the gain post accepted it.
     - medium
     - The gain, 1 dB and feedthrough posts check that the stimulus is
       there, at the level that their deck states, and fail otherwise.
     - tests/test_post.py gives each of the three posts a record without
       its tone, a tone a factor of 2 off the stated level and, for the gain
       and 1 dB posts, a larger line within 100 MHz; every one fails. The
       gain deck with its tone include removed, run through a scratch
       configuration outside the project, now fails in its post (29.5 nV of
       RF at the gates against 1.06 to 2.12 mV for -50 dBm), where the
       earlier post printed 41.3 dB.

The wiring capacitance between the LO gate nets and the pair's drains, from
Magic's netlist of the drawn core alone (fF):

.. list-table::
   :header-rows: 1

   * - Coupling
     - First drawing
     - Redrawn core
   * - LOPG to SP
     - 1.74
     - 0.98
   * - LONG to SP
     - 0.61
     - 0.46
   * - LOPG to SN
     - 0.39
     - 0.90
   * - LONG to SN
     - 1.23
     - 0.47
   * - (LOPG - LONG) to SP less (LOPG - LONG) to SN
     - 1.96
     - 0.09
   * - SP and SN in total
     - 36.4 and 35.4
     - 32.6 and 32.8

Each LO net now couples about equally to SP and SN, which is what the
offset follows. The drawn bias block added its own case when it was first
extracted: its LO coupling capacitor sat 1 um above the RF one, and LOPG
coupled 1.47 fF into RFPG, which gave -0.82 mV of offset at tt. A grounded
Metal5 strip between them takes it to 0.004 fF (see the design failures).
