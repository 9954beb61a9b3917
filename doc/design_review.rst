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

The leaves made exact
---------------------

A review of the landed leaves read their GDS shape by shape and their
extracted netlists, extracted the core with resistance as well, and ran the
measurement code on synthetic records. It found the eight cases below. The
offset figures are from the offset deck (code 32, LO running, RF terminated,
no mismatch).

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - With resistance extracted as well, the offset gives -5.31, -5.59 and
       -5.27 mV at tt, ss_cold and ff_hot, where the capacitance-only netlist
       gives 0.003 to 0.006 mV. IFP runs through single Via2 and Via3 cuts
       with its port after both quad stacks, its load halves joined by about
       6.4 ohm, and IFN through one Via2 with its halves joined by 0.9 ohm.
       All three leaves on resistance give -5.67 mV at tt.
     - high
     - The loads are a cross-coupled square (IFP upper left and lower right,
       IFN the mirror) whose series links cross on the axis, half on Metal2
       and half on Metal3, fed with VDD from one stub on the axis. Each IF
       port is a tap on its load's output head that carries no DC current.
       The quad's source buses are fed along their rows, and every change
       of layer on the IF, VDD, SP, SN and TAIL paths has four cuts or more.
     - The project's row offset_systematic in signoff/henmo_rc.toml, on all
       three leaves extracted with resistance, at every corner (-0.009,
       -0.011 and -0.010 mV at tt, ss_cold and ff_hot in the last CI run),
       and in the models configuration on capacitance (+0.096, +0.116 and
       +0.083 mV).
   * - The edges do not meet: RFPG is under RFNG on the bias block's right
       edge and over it on the core's left edge, the core's TRIM and CS pins
       alternate on one edge while the DAC's CS pins leave its bottom edge,
       and no TRIM or EN gate has an antenna diode.
     - medium
     - Both edges carry the same Metal4 tracks at the same heights (DREF,
       VBN, then VSS, RFPG, RFNG, VSS, then VBP, then VSS, LOPG, LONG, VSS),
       so each gate line has a grounded track on both sides. The CS pins
       leave the core's top edge in the DAC's order, and the TRIM pins are
       grouped on its right edge with the IF. Each TRIM and EN gate has the
       kit's P+ antenna diode beside it, because Magic's resistance
       extraction crashes on the N+ one.
     - The leaves' LVS with the diodes in their schematics (the three
       analog configurations and signoff/henmo_rc.toml); the edge heights
       in the datasheet's Layout section. The dantenna stays in the pending
       list.
   * - The bias block's input network is not mirrored: RFPG 26.4 fF in total
       against RFNG 23.8, LOPG 18.2 against LONG 17.3, LOP into RFP 0.80 fF
       against nothing from LON into RFN.
     - medium
     - The RF row is centred in the leaf, each run that one gate line meets
       has a grounded copy beside its partner, grounded Metal5 and TopMetal1
       strips sit between the RF and LO capacitors, and the same strip sits
       beyond the outer LO capacitor.
     - layout/coupling.py on the extracted bias block, which fails on a
       miss (table in the datasheet's Layout section), and
       offset_systematic.
   * - The trim average takes whatever whole LO periods end a record: a
       record cut at 8.9 ns gives +0.77 mV for a signal that settles at
       +0.40 mV, one from 0 to 13 ns +1.27 mV, and an aborted transient is
       not looked for in the log.
     - medium
     - henmo.measure.period_average takes the deck's window (start, stop
       and number of LO periods) and fails on a record that is short,
       starts late, holds too few periods or has a gap. henmo.spice fails a
       log that reports a stopped or aborted analysis.
     - tests/test_measure.py, tests/test_trimbench.py (short, late) and
       tests/test_spice.py (a real aborted ngspice log, and ngspice run on
       a deck whose transient stops).
   * - The noise post accepts runs with whole blocks missing: the quad and
       DAC absent from the IF run give 5.70 dB where the whole gives 8.54.
     - low
     - The post groups the noise by block and fails when a block that
       belongs in a run gives none (bias and transconductor in the RF and
       image runs, loads, quad, switches and DAC in the IF run).
     - tests/test_post.py (missing block, each block in turn).
   * - The model fit accepts a card that is not physical: the pole falls
       back to 1e15 Hz when the RF gm reaches the 20 MHz gm, the 100 MHz
       load is computed and never compared, and a reversed trim step writes
       a negative LSB.
     - medium
     - The fit fails on each.
     - tests/test_model.py (pole, load at 100 MHz, reversed step).
   * - The crossings were last run on the first drawing, and the CI time
       in the pending list (1961 s) was one machine's: a clean clone of the
       same commit took 776 s here (83 core-minutes).
     - low
     - The crossings rerun on the drawn leaves, and .ci/run prints its wall
       time and core-minutes last.
     - The Crossings section of the datasheet (make crossings, run once on the drawn leaves); .ci/run's
       last lines.
   * - The tail current follows the wiring resistance: at tt the supply
       reads 1.128 mA on capacitance, 1.102 with the core on resistance and
       1.177 with the bias block on resistance, because the 48 to 1
       mirror's reference and output return to VSS in different leaves.
     - medium
     - The reference unit moved into the core's tail rows on the tail's own
       source bus, and the bias block's cascode reaches its drain over DREF,
       a line that carries only the 20 uA reference current. No
       degeneration was added.
     - The project's supply row in signoff/henmo_rc.toml at tt (1.191 mA
       against 1.190 mA on capacitance);
       make supply-rc at every corner (+0.08, +0.08 and +0.11% against
       capacitance at tt, ss_cold and ff_hot); make gain-rc (10.52 and
       8.39 dB at 2.42 and 2.50 GHz at tt, 9.02 and 7.37 dB at ff_hot).

The reference moved into the core
---------------------------------

Moving the reference unit changes the plan's bias and core blocks, so the
change was reviewed again by a reviewer who had only the requirements, the
plan and a description of the change.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - The I/Q pair's bias had one reference for both tails. With a
       reference unit in each core, one cascode feeding both DREF ports
       would halve every mirror, and one DREF left open would bring the
       wiring error back on that channel.
     - high
     - The I/Q bias must give each core its own cascode and 20 uA branch.
       The pair is not built yet.
     - The I/Q pair's supply rows (listed as not built in the pending list).
   * - The bias block's own VBN mirrors (the DAC bias sink and the NMOS that
       makes VBP) now see the core's reference across the leaves' VSS
       wiring. With the bias block on resistance their sources sat 2.9 mV
       above its VSS pin and the DAC LSB fell 3.5%.
     - high
     - The three VBN mirrors in the bias block have a VSS return of their
       own through a Metal5 strap and via arrays to the right-edge VSS
       tracks, and the DAC bias diode's VDD return was widened. The sources
       now sit 0.21 mV above VSS, and the LSB is 0.83% under its
       capacitance figure (1.585 against 1.598 mV, tt, bias block alone on
       resistance). The VSS between the leaves is the macro's.
     - The dac bench with the bias block on resistance against
       capacitance, run once at tt outside CI (figures here); the macro's
       configuration, which extracts the wiring between the leaves, and
       ``make macro-rc`` on the whole macro with resistance (datasheet,
       Layout).
   * - With DREF open or misnamed, IREF has no path and lifts VBN toward VDD,
       and a bench that holds the bias block without the core has no DC
       path for IREF.
     - medium
     - Every bench holds all three leaves. DREF is a port of both leaves,
       so an open or misnamed DREF fails their LVS.
     - LVS in the three analog configurations and signoff/henmo_rc.toml;
       the supply row.
   * - The cascoded reference is a local loop (VBN, the reference gate,
       DREF, the cascode, VBN) that now spans two leaves and the wire
       between them. Its second pole is set by the capacitance on DREF,
       estimated at 20 to 60 fF, which gives a phase margin near 88
       degrees. A capacitor placed on DREF would take it away.
     - medium
     - DREF carries no capacitor and is kept off the gate lines. The
       datasheet's Enable section now names the loop. No loop-gain probe
       was run.
     - The enable bench at every corner (enable_settle, the IF common mode
       within 1 mV after EN, and enable_off).
   * - Start-up and the EN order: if the cascode's gate bias comes up after
       IREF is released, IREF lifts VBN until it does.
     - medium
     - The order is as before the change, because the cascode and its gate
       bias stay in the bias block. Only the reference unit moved.
     - enable_settle and enable_off at every corner.
   * - The reference is one unit against 48, so its mismatch sets most of
       the mirror's spread, and at the centre of one row it sits half a row
       pitch off the tail's centroid. A dummy with its gate on VBN and its
       drain on TAIL would add a 49th unit.
     - medium
     - The reference sits in the middle slot of the lower tail row, with a
       dummy in the same slot of the upper row whose drain and source are on
       VSS (its gate is on VBN, so it carries no current).
     - The ten-sample rows of the models configuration (offset_trimmed,
       dac_range, headroom_samples) at tt and ss_cold.
   * - RF and LO pairs side by side in the order VSS RFPG RFNG VSS LOPG
       LONG VSS are not mirror images into each other.
     - low
     - They are not side by side: the RF pair sits at 29.1 and 30.7 um and
       the LO pair at 55.85 and 56.95 um, 25 um apart with VBP between
       them, each pair between grounded tracks.
     - layout/coupling.py on the extracted bias block (every LO into RF
       pair within 0.05 fF of its mirror).
   * - DREF and VBN pass near the gate lines, and their coupling to RFPG and
       RFNG need not be alike.
     - low
     - Read from the extracted bias block: VBN couples 0.055 fF into RFPG
       and 0.442 fF into RFNG, DREF 0.049 and 0.145 fF. Both are common-mode
       at DC and within the 0.5 fF mirror bound.
     - layout/coupling.py; offset_systematic.
   * - The macro's VDD and VSS wiring between the leaves now carries the
       bias block's mirror currents and the guard tracks' return, and which
       side feeds them moves the bias block's mirrors against the core's
       reference.
     - medium
     - The macro joins VSS on a 1.2 um Metal4 strap along its bottom edge
       from the bias block's VSS pin to the core's end, with 144 cuts onto
       the core's bottom rail, and VDD through a
       2 um Metal4 rail and a Metal3 plate with 144 cuts. The tail's
       reference returns on DREF, so no mirror of the tail spans the
       joins.
     - signoff/henmo_macro.toml (gain at every corner and over the band on
       the flat extracted macro); ``make macro-rc`` (offset and supply on
       the whole macro with resistance, figures in the datasheet's Layout
       section).
   * - The plan's text says that there is no self-biased loop, and groups
       EN with TRIM on the macro's edge although EN's gate is in the bias
       block.
     - low
     - The datasheet's Enable section now names the cascode loop. The
       antenna diodes sit in the leaf that holds each gate (TRIM in the
       core, EN in the bias block), and the macro's pin grouping belongs to
       the macro.
     - The leaves' DRC and LVS.

The macro and its model
-----------------------

The plan's review of the first model (its row 23) found that the model read
high against the extracted transistors wherever an integrator would use it.
The model was fitted again as the plan's Model table gives it, and the
macro was assembled with its pins and LEF. The second row below is the
switch law that the refit needed.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - The model reads 0.36 to 0.82 dB high at tt (fit point, band edges,
       LO 0.2 and 0.5 V, -20 and -14 dBm), its trim step 7% high and its
       offset 2.2 mV low, because RL, the step and the offset are taken
       with the quad held (1020 ohm a side against 953 ohm with the LO
       running). It counts IREF twice in the supply, follows no reference
       current (10% on IREF moves the gain 0.7 dB), and has no noise, no
       feedthrough and no enable delay.
     - medium
     - RL and CL come from 20 and 100 MHz test currents at the IF with the
       LO running, the step, the offset, the IF common mode and the supply
       from transients at codes 0, 32 and 63 with the LO running, vs from
       the transient gains at LO 0.2, 0.35 and 0.5 V. Im, the DC currents
       and the step scale with I(IREF) / 20 uA, and gm with its power xgm
       fitted from held-quad .ac runs at 18 and 22 uA. The supply no
       longer counts IREF. The loads make thermal noise and an input noise
       current is fitted to the noise estimate, a capacitance from the LO
       gates to the IF is fitted to the nominal feedthrough, and EN acts
       through a first-order state with the transistors' settling.
     - The model rows of signoff/henmo.toml at every corner (model_gain_fit
       to model_settle, printed by the model bench), the locked model_gain
       and model_p1db rows, and the bleed fault, which still fails
       model_p1db. tests/test_model.py and tests/test_modelcompare.py hold
       the fit and the comparison code to known records.
   * - With the load taken with the LO running, the switch s = tanh(vLO /
       vs) still left 0.33 dB at LO 0.5 V at tt for the best vs, because
       the transistors' gain rises 2.1 dB from 0.2 to 0.35 V and only
       0.1 dB from 0.35 to 0.5 V.
     - medium
     - The switch is the steering of a square-law pair, s = x sqrt(1 -
       x^2 / 4) with x = vLO / vs, whole from abs(x) = sqrt(2). It is
       continuous in value and slope and needs no event.
     - model_gain_lo020 and model_gain_lo050 at every corner.
   * - Most of the model's rows compare a figure with the run that it was
       fitted to: the offset, the step, the supply (iq is the mean over
       codes 0, 32 and 63, so only its slope against the code is
       predicted), the noise estimate, the feedthrough, the settling, and
       the three LO gains from which vs is chosen. Those rows show that one
       card carries all of them at once, not that the model predicts them.
     - low
     - The datasheet's Model section says which rows are fitted and which
       are predicted. The gains at the band edges, at -20 and -14 dBm and
       at 18 and 22 uA of IREF are not fitted to the transients that judge
       them (xgm comes from held-quad .ac runs).
     - The model rows.

The I/Q pair as built
---------------------

The plan's last section, "Beyond the specification: the I/Q pair", changed
the pair before any of it was drawn (its rows 24 to 28). The pair was then
built on transistors as a first cut: the drawn core and DAC twice, a shared
bias block, and a CML divider with four CMOS LO lines, all three new blocks
as schematics. A reviewer who had only the specification, the plan and the
pair's circuits and benches then ran small decks of their own (iq_supply,
iq_swing, iq_div, iq_gain with three seeds and iq_enable at the corners
named below, a split-supply copy of the supply deck, and a waveform reader).
The findings are below, with what was changed and the run that covers each.
The figures are from the reviewer's runs unless a row names another.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - The LO at the quad gates collapses at ss_cold with 0.2 V of LO2 at
       5.0 GHz (115 mV, beating between about 0.27 V and nothing), while
       the master divides and iq_divide reads met, because that row looks
       only at the master's frequency.
     - high
     - The LO at the gates is now judged over the divider's whole range by
       the row iq_lo_range (least differential peak of either channel, 300
       mV or more). Two further line designs did not lift it to 300 mV
       (design failures, the I/Q pair's lines against their budget), so it
       stays in the pending list.
     - iq_lo_range at every corner, LO2 at 4.6, 4.8 and 5.0 GHz and 0.2
       and 0.6 V.
   * - The LO edges at the gates are 49.5, 108.4 and 44.3 ps (tt, ss_cold,
       ff_hot) against 40 ps, and the slow edges take the stack margin at
       ss_cold to -3.07 mV (I) and -2.24 mV (Q) at code 63, where the
       single macro keeps 19 mV with 20 ps edges.
     - high
     - Not mended. A chain that makes 40 ps at ss_cold into the gate costs
       about 2 mA for the four lines against the plan's 0.7 mA (design
       failures). iq_lo_edge and the ss_cold margins stay in the pending
       list with their attempts.
     - iq_lo_edge, iq_margin_i and iq_margin_q at codes 0, 32 and 63 at
       every corner.
   * - The LO at the gates is the rail divided by the coupling capacitor
       and the gate, so it follows VDD: 415 mV at ss, 1.32 V and -40 C
       (over 380 mV), and 278 mV with -34.5 mV of stack margin at ff,
       1.08 V and 85 C (bcs passives, since signoff sim keeps the corner's).
     - high
     - Not mended. A line swing set by a current in an rppd, or drivers on
       a regulated rail, would track as VLO does. The pair's crossings stay
       in the pending list.
     - The pair's crossings (not built).
   * - Quadrature under mismatch at ss_cold: 2.30 to 3.93 degrees on three
       seeds, image rejection down to 29.3 dB, against 2 degrees and 30 dB
       worst of ten; at tt 1.06 to 1.53 degrees and 36.2 to 40.2 dB.
     - high
     - Recorded. CI runs three seeds at tt as the plan's row 28 sets, and
       make iq-seeds runs ten seeds at every corner (doc/iq_seeds.rst).
     - iq_image_samples in CI; the ten-seed rows of bench/iq_seeds.toml.
   * - The pair draws 4.349 mA at tt with both codes at 63 against 4.0 mA.
       The four lines take 1.271 mA (0.7 mA budgeted) and the divider 0.749
       mA (0.7 mA), each core 0.960 mA, each DAC 0.153 mA, the bias 0.083
       mA.
     - medium
     - Not mended: the attempts that cut the lines to 0.79 and 0.85 mA lost
       the LO level at ss_cold. iq_supply stays in the pending list.
     - iq_supply at tt.
   * - The start-up post found no figure at ss_cold: the IF common mode
       never stayed within 1 mV, and dips to 360 mV 136 ns after EN before
       it settles near 765 mV. The enable bench then put its start pushes
       on the master every 10 ns for the whole run.
     - medium
     - The pushes now stop 100 to 150 ns after EN. The start-up is judged
       on a long run in the first start state (both IF common modes and
       the divider), and on a short run of the divider alone in the second,
       since both states are the same waveforms one LO2 period apart. A run of the earlier long deck with
       pushes for 200 ns read the IF settling at 462.3, 492.2 and 434.5 ns
       at tt, ss_cold and ff_hot, the two states within 0.3 ns, and the
       divider's start within 0.4 ns of each other. The VBN overshoot is
       the single macro's, from the cascode's late gate.
     - iq_start and iq_start_other at every corner.
   * - The Q core's reference unit is a dummy, so the Q tail mirrors the I
       core's reference across the VSS wiring between the two cores.
     - medium
     - Not mended in the schematic pair: the estimate (about 1.5% of Q tail
       current a mV of VSS drop) needs the drawn pair. The pair's layout
       stays in the pending list.
     - The drawn pair with parasitics = "rc" (not built).
   * - Benches: only the enable bench ran the second start state, the LO
       rows ran only at 4.8 GHz and 0.4 V, the feedthrough is nominal only,
       the configuration had no fault, and the swing bench does not probe
       the DAC sources.
     - medium
     - The LO range row and the divider fault (one latch load drawn short
       on one side, which takes the image rejection to 30.0 dB at tt) were
       added. The gain and the image rejection are the same in both start
       states by the plan's argument, so the gain bench runs one. The
       feedthrough on ten seeds is in make iq-seeds. The quad current's
       floor of 0 uA is the single macro's own row, and the DAC headroom is
       the single macro's row.
     - iq_lo_range, the [[fault]] of signoff/henmo_iq.toml, make iq-seeds.
   * - Each LO net carries 8 fF of estimated wiring, where about 7 fF more
       would take ss_cold under 300 mV, and VBD, EN and the LO2 pin lines
       had none.
     - low
     - VBD, EN and the LO2 lines now carry estimates, and the LO nets' 8
       fF states its floorplan (the divider between the cores, about 60
       um a line).
     - The drawn pair (not built).
   * - EN had no antenna diode in the divider block.
     - low
     - The divider block has its own dpantenna on EN.
     - The antenna rules once the divider is drawn.
