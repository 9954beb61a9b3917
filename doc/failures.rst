Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from the
schematic unless stated otherwise.

Pair in triode at the slow corner
---------------------------------

At ss, 1.08 V and -40 C the RF pair had 86 mV of Vds against a Vdsat of
170 mV in an operating point of the first cut. The LO replica sat under a PMOS
current source that was itself in triode, because it aimed SP and SN at
0.42 V through a quad of minimum length, whose Vgs at that corner is about
0.65 V. VLO could not rise above 0.98 V, so SP fell to 0.28 V.

The quad was lengthened to 0.25 um and widened to 16 um, which lowers its Vgs
by about 80 mV, the replica now aims SP at 0.34 V, the tail unit was widened
to 12 um to lower its Vdsat, and the PMOS bias units were widened to 2 um.
The pair then has 63 mV of static margin at the slow corner. In the second
cut VLO hangs from a resistor instead of a PMOS source, so the quad went back
to L 0.13 um for its smaller gate capacitance at SP and SN.

Gain at the RF sweep edges
--------------------------

With a 48 um pair, a 0.9 kohm load and an LO of 0.3 V the gain at 2.5 GHz
(100 MHz IF) was 7.1 dB at tt, short of the 8 dB row. The pair's gm and the
LO drive at the quad gates were both too low. The pair was widened to 80 um,
the load set to 1 kohm and the LO amplitude chosen at 0.4 V from the sweep,
which gave 8.3 dB at 2.5 GHz. The LO was later lowered to 0.35 V for the
headroom (below), which leaves 8.2 dB.

In the second cut the shorter quad and the 1 um bleed units halve the SP and
SN capacitance, and the gain at 2.5 GHz is 9.1 dB at tt on the schematic.
The pair still runs at a gm/Id near 15 /V, but with the RF terminations its
1 dB point is -12.6 dBm of available power at worst (the p1db row).

Trim DAC DNL at mid-scale
-------------------------

In the first circuit, whose DAC sank NMOS currents from the loads, the first
DAC bench gave a worst DNL of 0.7 to 1.0 LSB on every sample at tt, always at the step from code 31 to 32. Every bit had the same 1 um output
switch, so bit 5 (51 uA) dropped about 0.65 V across its switch and left its
source with 0.15 V of drain voltage, at the edge of saturation. Bit 5 came out
1.3 mV short. The NMOS switches now scale with the bit weight (0.5 um a unit
at L 0.25 um), so every source sees the same drain voltage, and the worst DNL
over ten samples is 0.13 LSB.

LO settling in transient benches
--------------------------------

The LO source first started at its low level, so the operating point charged
the coupling caps half an LO swing away from the LO average. The gates then
drifted back with the 4 ns time constant of the 4 kohm bias resistors and the
1 pF caps, which left a slowly decaying differential LO offset at the IF. Each
LO period of the stimulus now starts at mid-swing.

Stack headroom at -16 dBm
-------------------------

The swing bench drives the RF at -16 dBm and takes the least Vds - Vdsat of
the tail, the pair and the quad over one IF period. In the first circuit the
quad always bound, at the trough of its own IF side, because the IF swung
about 0.23 V a side at the slow corner, where the gain was 11 dB. At that
corner the pair current also dipped to 0.085 mA at the RF peaks, under the
0.1 mA bleed, so the quad cut off there.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt (mV)
     - ss_cold (mV)
     - ff_hot (mV)
   * - 1. VLO replica at 0.34 V, tail replica at 0.14 V, LO 0.4 V
     - -103
     - -135
     - +11
   * - 2. VLO replica lowered to 0.30 V, tail replica to 0.13 V
     - -67
     - -114
     - +11
   * - 3. As 2, with the LO amplitude lowered to 0.35 V
     - -42
     - -95
     - +4
   * - 4. Second cut: 74 ohm RF terminations, PMOS DAC, VLO from a replica
       of the load, a 20 um quad at L 0.13 um, the bleed at 0.7 of the least
       pair current, and a tail level that follows Vdsat
     - +52.7
     - +27.4
     - +85.0

Moving the levels in attempts 1 to 3 only shared the deficit out. The second
cut halves the gate swing with the terminations, which moves the 1 dB point up
by about 4 dB and takes the pair current's dip at the RF peaks with it, so the
bleed could rise to 0.7 of the least pair current. The PMOS DAC then adds to
the load current instead of taking from the IF, and the short quad needs less
Vdsat for the same steering. Attempt 4 is the sign-off run of the second cut
on the schematic.

Tail level from a resistor
--------------------------

The first replica set the tail node as a fixed current through an rppd
resistor. The resistor is at wcs in the slow corner, where the tail's Vdsat is
lowest, and at bcs in the fast one, where it is highest, so the level moved
against the need. A first try on the second cut wanted 0.18 V at tt to keep
25 mV at ff_hot, which wasted 90 mV at ss_cold. The level is now the Vgs
difference of two devices at 1:12 density, which rises with temperature like
Vdsat (0.190, 0.233 and 0.277 V at ss_cold, tt and ff_hot, in operating
points of the schematic).

VLO that follows the supply
---------------------------

With an ideal VLO swept at each corner, the pair and the quad both kept 25 mV
for VLO of 0.92 to 1.08 V at ss_cold, 0.87 to 1.10 V at tt and 0.84 to 1.12 V
at ff_hot. A VLO that follows the supply one to one, as a plain replica of the
load does, sat 0.14 V lower at ss_cold than at tt and left the pair short.
VLO is now a quad replica's Vgs on a divider that takes about 0.4 of a load
replica's level. It rises at the slow corner with the quad's Vgs, and follows
the IF common mode by a third over supply and resistor corner.

Mirror drain voltage
--------------------

The 0.5 um mirror units run in weak inversion, where the drain voltage lowers
the threshold. The DAC bias mirror, at 0.74 V of Vds against 0.16 V on the
reference, carried 81 uA for a nominal 40 uA, and the LSB came out at 2.7 mV.
Each mirror whose drain sits high now has a cascode with its gate on VRF, at
the pair's density, which holds its drain at the reference drain's level. The
DAC bias mirror then carries 20.7 uA for 20 uA.

A longer mirror device was tried first for the DAC bias, 24 um by 2 um against
the 12 um by 0.5 um reference. The kit's 2 um device has a lower threshold than
its 0.5 um one, and the mirror carried 41 uA at tt for 10 uA, and 33 to 57 uA
over the corners, so every mirror keeps the reference's length.

Start-up with a cascoded bleed mirror
-------------------------------------

With a VRF cascode on the bleed bias mirror as well, the bias block had a
second state with every current at zero. The VRF branch is fed from the bleed
bias, so with VRF at 0 V no cascode conducts, VBP stays at the supply and VRF
stays at 0 V. The operating point at ss_cold found that state (VRF at 0.02 V,
VBN at 0.75 V, no tail current). The bleed bias mirror has no cascode now, so
IREF always drives the VRF branch up. Its current then moves with its drain
voltage, and the bleed is 0.165, 0.191 and 0.218 mA a side at ss_cold, tt and
ff_hot.

DAC range with the LO at rest
-----------------------------

The first DAC bench of the second cut gave a range of 34 to 40 mV, under
40 mV on 29 of 30 runs. It took each code's operating point with the LO at
rest, where both halves of each quad pair conduct. The quad at L 0.13 um has a
low output resistance, so when a DAC step lifts IFN, more of SP's current
flows into IFN and takes up a fifth of the step. No LO-on state does this,
because one half of each pair is off. The bench now averages the two held LO
states at each code, which is what the LO-on IF average is, and gives 1.42 to
1.86 mV of LSB and 44.4 to 57.9 mV of range over the corners and samples.

Trim average before settling
----------------------------

The first trim bench averaged the IF from 3 ns to 8 ns. On sample 1 at tt
that read -0.799 mV at code 30 where a 30 ns run settles at -0.846 mV, an
error of 47 uV from the 4 ns time constant of the gate bias resistors and
the coupling caps. The average now runs from 8 ns to 13 ns, which agrees with
the 30 ns run to within 0.1 uV.

Stack at the fast, hot, low-supply crossing
-------------------------------------------

At ff, 85 C and 1.08 V with wcs resistors and capacitors the stack misses its
margin at -16 dBm. The fast transistors at 85 C need the most Vdsat while the
wcs loads drop the most at the lowest supply.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Stack margin (mV)
   * - First circuit, VLO from a quad replica over a resistor
     - -190
   * - Second cut, VLO from a divider on a replica of the load (schematic)
     - -32
   * - As the second cut, with the extracted core's wire loads
     - -28
   * - As the second cut, with the VRF and VLO replicas widened against
       mismatch
     - -31

The pair and the quad are short together at this crossing, so moving VLO only
trades one for the other. It would take less load drop or less IF swing, and
both cost the gain at the 2.5 GHz edge of the RF sweep, which is 8.70 dB on the
extracted core against the 8 dB row. The case is listed as open.

Model gate capacitance of zero
------------------------------

The first model bench took the current into the pair's gates from the series
sources that drive them, with the sign of the source's own branch current,
which flows out of the gate. The fitted capacitance came out negative and was
clamped to zero, so the model had no gate capacitance, its gates took more
of the available power, and its 1 dB point read 0.36 dB low at tt (-12.17
against -11.81 dBm). The sign is now taken into the gate, and the fit gives
110 fF and 0.27 mS a side.

Switch fit on a straight line
-----------------------------

The fit of the switch scale normalised the share by its value at the end of
the sweep, which tanh never reaches, so the fit always settled on a finite
scale. A straight line gave 0.49 V where it should have failed, and a true
scale of 0.25 V on a sweep of 0.6 V came back 3% low. The model tests found
it. The fit now solves the amplitude at each scale and fails unless
tanh(reach/vs) is 0.99 or more. vs at tt moved from 173 to 181 mV, and the model gain
error from 0.552 to 0.549 dB.

Simulation time of the extracted core
-------------------------------------

Magic extracts every gate finger as a device of its own, so the core came out
as 196 MOS devices against 28 in the schematic. Every bench that uses it ran
three to four times slower, and the models configuration took 23 minutes on
eight cores. layout/reduce.py merges the fingers that share every net, the
model and the length into one device with their summed width, finger count
and junction areas, and keeps every capacitor. signoff checks that the merged
netlist matches the schematic. The run now takes 8 minutes.

LO coupling into SP and SN in the first drawn core
--------------------------------------------------

With no mismatch, the LO running and code 32, the first drawn core gave
+2.25 mV at the IF at tt (extracted) against 0.003 mV for the schematic.
Each LO edge puts a charge on SP and SN through the wiring, and the quad
steers it to one IF side, so the offset follows the difference
C(LOPG, SP) - C(LONG, SP) - C(LOPG, SN) + C(LONG, SN), 1.96 fF there, at
about 1.1 mV per fF. The first mend made LOPG the near gate line of both quad
rows, so that both rows see the same LO net beside their sources. The
difference fell to 1.32 fF and the offset to 1.51 mV, because the LOPG riser
still ran 0.3 um beside the SP source riser (and LONG beside SN). The quad
now has both LO risers on both sides inside its substrate ring, on Metal3,
and the source risers outside the ring. The difference is 0.09 fF and the
core alone gives 0.11 mV at tt with the bias and DAC as schematics.

Metal3 space between the IF tracks
----------------------------------

The first routing of the redrawn core ran the IFP port track and the IFN
track 0.1 um apart on Metal3, which the kit's DRC (M3.b) and the project's
rule script (M3.e) both refused. The tracks are now 1.1 um apart on
centres.

LO self-mixing in the drawn bias block
--------------------------------------

With the drawn bias block extracted, the nominal offset rose to -0.82 mV at
tt, -0.96 mV at ss_cold and -0.71 mV at ff_hot (models configuration, all
three leaves extracted), while the DAC extracted alone moved it by 0.004 mV.
The LO coupling capacitor sat 1 um above the RF one, and their bottom
plates, LOPG and RFPG, coupled by 1.47 fF, while LONG and RFNG saw nothing.
That put about 0.5 mV of LO on one pair gate, which the quad mixed down to
DC. A grounded Metal5 strip now lies between the two capacitors, 3 um apart.
LOPG to RFPG is 0.004 fF, and the offset is under 0.01 mV at every corner.

Drawing the bias block
----------------------

The bias block took several rounds of DRC and LVS. Its RF gate stacks
stopped at Metal4, so the coupling capacitors' bottom plates floated, and
now reach the Metal5 tab. The VLO diode's gate sat on a Metal2 segment of its
own, and a Metal3 riser now closes it. Resistor heads dropped on Metal1 ran
into the divider's strips, and 0.3 um tracks under 0.38 um pads left notches
(M1.b, M2.b, M3.b); the heads now drop on Metal3 and the tracks are as wide
as the pads. A reused loop variable stacked the bent resistors on one
another. Small PMOS 0.5 um apart left 0.14 um gaps in pSD, now one box. The
reference's enable switch reached VSS only through the substrate, because
the Metal1 join to the tie column stopped 0.015 um short. The right-edge
pins stopped 0.27 um short of the cell edge, because the reference group's
box starts at x = 0.27 and its width had been taken as its right edge.

Loading of the DAC's output nets
--------------------------------

The first drawing of the DAC array ran its drain tracks 0.5 um wide on
Metal2 with buses on Metal3, which put 102 fF on CS5 and 94 fF on CSR,
mostly to the neighbouring tracks and VDD. CSR is seen at IFP through the
mid-scale switch, so it takes from the band-edge gain. The tracks are now
0.3 um wide on Metal3 with buses on Metal4, and CS5 and CSR carry 78 and
71 fF.

Rule script on a PMOS-only cell
-------------------------------

The rule script failed LU.b on the DAC sources, because it requires an N+
area outside the n-well to measure and that cell holds only PMOS in one well.
It now takes ``--pmos-only`` for such a cell, and then fails if it finds any
N+ area outside a well.

Tail level with the drawn bias block
------------------------------------

The schematic gave the tail-level device XNB as one finger of 48 um, and the
drawing made it four fingers of 12 um, as the mirror row is drawn. LVS sums
the widths, so it matched, but in the kit's model a 12 um finger has a
threshold about 36 mV above a 48 um one at the same current. With the bias
block extracted, the tail level fell 28 mV and VRF 29 mV, and the stack
margin at ss_cold fell from 27.4 to 1.5 mV, set by the tail (swing bench,
nominal). The schematic now gives XNB as drawn (ng=4), and its partner XNA is
narrowed from 2.15 to 1.5 um, which raises the tail level back by a little
more at ss_cold than at tt. The nominal margins are 55.7, 25.8 and 83.7 mV
(tt, ss_cold, ff_hot), and the worst of ten samples 10.2 mV at ss_cold.

Simulation time of the drawn DAC
--------------------------------

The drawn DAC has 147 devices (94 units and 53 dummies) where its schematic
had 7, and every transient that holds it ran about four times slower: one
trim point took 35 to 50 s against about 10 s, and the trim bench alone would
have taken about 25 minutes of CI on eight cores. The models configuration now
simulates the DAC with each bit's units merged by layout/reduce.py (and the
bias block's parallel devices likewise). A merged bit draws the mismatch of
its summed area, which is the statistics of the bit's current. The DAC's own
configuration keeps every unit as its own device for its DNL row.

Fault copies building at once
-----------------------------

With the bias block drawn, each planted bias slip is drawn too, so the fault
check builds and extracts the leaves in each fault's copy, and two copies
built at once. The kit's PCell library writes its preprocessed modules under
one fixed name in the temporary folder, and one copy removed the file that the
other was reading, so the bleed bias fault's build failed and the check
counted no catch. Every KLayout run of ``make layout`` now has a temporary
folder of its own.

Antenna diodes and the resistance extraction
--------------------------------------------

The EN gate first got the kit's N+ antenna diode (dantenna), which the LVS
matched. With it, Magic 8.3.629 ended the resistance extraction of the bias
block in a segmentation fault after "Extracting flat into flat.ext", and the
supply bench could not run on resistance. A test cell with one sg13_lv_nmos
and one dantenna crashes Magic under the same extraction script, while the
same cell with the kit's P+ antenna diode (dpantenna) extracts with
resistance. Every TRIM and EN gate now carries a dpantenna whose NWell sits
on VDD, which gives the gate line the same discharge path while the metal
above it is etched. The dantenna stays listed in the pending list.

The bias block's mirrors after the reference moved
--------------------------------------------------

With the reference unit moved into the core's tail rows, the DAC bias sink
(XNBD) and the NMOS that makes VBP (XNBP) mirror VBN from a reference whose
source is on the core's tail bus. With the bias block extracted with
resistance, their sources sat 2.9 mV above its VSS pin, and the DAC LSB fell
from 1.598 to 1.543 mV (-3.5%, tt, core and DAC as schematics). About 42 ohm
of Metal1 tie and single-cut risers from the reference group to the VSS track
was shared by six devices. The tie is now split after XNT, so the three VBN
mirrors have a return of their own, which reaches the right-edge VSS tracks
through a Metal5 strap, a 2.4 um Metal3 column and via arrays at every change
of layer. The DAC bias diode's VDD return was widened the same way. The
sources now sit 0.21 mV above VSS, and the LSB reads 1.585 mV on resistance
against 1.598 mV on capacitance (-0.83%).

The bias block's LO network
---------------------------

After the RF and LO networks were first mirrored, LOPG still had 1.10 fF more
to VSS than LONG. LOPG's coupling capacitor faced the grounded Metal5 strip
between the RF and LO capacitors 1.1 um away, and LONG's sat at the top edge
with nothing beside it. The same grounded strip now sits 1.1 um beyond LON's
capacitor, fed from the upper LO guard track, and the leaf grew from 85.0 to
87.6 um in height. LOPG and LONG now differ by 0.11 fF in total.

The model's load with the quad held
-----------------------------------

The first model took its load, its trim step and its offset with the quad
held in one state. Each IF side then presents 1020 ohm, against 953 ohm with
the LO running (a 20 MHz test current), so the model read 0.55 dB high at the
fit point and 0.36 to 0.82 dB high at the RF band edges, at LO 0.2 and
0.5 V and at -20 and -14 dBm (tt, model bench against the extracted
leaves). Its step was 7% high and its offset 0.00 mV. The load, the step,
the offset and the IF common mode are now taken with the LO running.

The model's switch law
----------------------

With the load taken with the LO running and the switch still s =
tanh(vLO / vs), the best vs from the transient gains at LO 0.2, 0.35 and
0.5 V left 0.33 dB at LO 0.5 V at tt. The transistors' gain rises 2.1 dB
from 0.2 to 0.35 V and only 0.1 dB from 0.35 to 0.5 V, and tanh reaches its
plateau too slowly for both. The switch is now the steering of a square-law
pair, s = x sqrt(1 - x^2 / 4) with x = vLO / vs, whole from |x| = sqrt(2),
which is continuous in value and slope. The worst LO row then read 0.158 dB
(ff_hot, LO 0.5 V) in the model bench run before CI.

The next stage in the load fit
------------------------------

The deck that takes the IF impedance with the LO running first kept the
bench's 1 pF next-stage capacitors, and the fitted CL read 1.29 pF. They are
left out of that deck, since the model's wrapper has none.

Two load noise sources of one name
----------------------------------

Both loads of the model first made their thermal noise under one name, and the
comparison's reader kept only one load's noise. Each load's source now has a name of its own, and the reader fails
on a name given twice with different values.

The I/Q pair's LO lines, first stages
-------------------------------------

The first LO line was a plain self-biased inverter AC-coupled from a latch
output, feeding DC-coupled inverters. A footer on the first stage moved its
threshold away from the others', so the chain rested at a rail and the quad
gates saw 20 to 70 mV. The same plain self-biased stage carries about 4 uA at
ss_cold, has no gain at 2.4 GHz there, and its current spreads about 40
times from ss_cold to ff_hot. An AC-coupled self-biased driver swung only
about 0.3 V either way at its input, with slow edges and crossbar current.
Each line now has a fixed-current input stage (its PMOS gate on a mirror
level, its NMOS self-biased through 100 kohm), an AC-coupled self-biased
predriver gated by EN, and a DC-coupled driver of the predriver's own
fingers, so the line rests at mid-rail.

The I/Q pair's LO coupling and latch loads
------------------------------------------

A 33 fF coupling capacitor gave 414 mV at the quad gates at tt, because the
quad gate and its wiring come to about 63 fF and not 80. It is 26 fF. With
0.9 kohm latch loads the master swung only 130 to 200 mV once the lines
loaded it, and the lines failed at ss_cold, so the loads are 1.5 kohm, which
still divides from 4.6 to 5.0 GHz at ss_cold with 0.2 V of LO2. With EN low
the 384 um of latch tail leaked 1.19 uA at tt with VBN at 0 V, so an EN
switch now opens each tail's drain.

The I/Q pair's lines against their budget
-----------------------------------------

The first cut's four lines draw 1.29 mA at tt against the plan's 0.7 mA,
almost all of it C V f, and their 10 to 90% edges at the quad gates are 47 to
49 ps at tt and 103 to 118 ps at ss_cold against 40 ps. A second attempt
shrank the chain (a 30 uA input stage, a one-unit predriver, a two-unit
driver, the divider at 15 tail units): the lines drew 0.79 mA at tt, but the
LO at the gates fell to 227 mV at ss_cold (120 and 80 mV with 0.2 V of LO2
at 4.8 and 5.0 GHz) and the edges slowed to 64 ps at tt. The self-biased
predriver has a gain under 1 at ss_cold. A weak cross-coupled pair on the
predriver or input-stage outputs did not lift it (43 to 74 mV at 5.0 GHz
and 0.2 V). A third attempt biased the predriver from the mirror level and
made the driver AC-coupled and self-biased: 223 to 275 mV at ss_cold, 0.85
mA at tt, and 80 ps edges at tt. Neither was kept. A one-unit inverter
(1 um NMOS, 2.5 um PMOS) driving its own copy has 49 to 57 ps edges at
ss_cold, so 40 ps into the 24 fF that the gate presents through its
capacitor needs a chain of about 150 fF a line, about 0.43 mA a line at tt
or 2 mA for the four: the edge bound and the current budget cannot both
hold with CMOS lines on a 1.2 V rail. The first cut stands, and the misses
are in the pending list.

The I/Q measurement code
------------------------

Averaging the wrapped quadrature error of each edge pair gave 117 degrees for
a swapped LO pair instead of 180, because the values fell on both sides of
the wrap; the delays are now averaged on the circle and wrapped once. The
per-period extremes dropped the last period of a record that ends one sample
short of a period boundary, because the slack for a late end (0.01 period)
was under one step at 40 samples a period; the last step is now added to the
span. A check for an IF line of exactly zero never fired on a dead channel,
whose offset and LO leak still correlate to about 1e-18 V, so a line under
1e-9 of the record's peak now counts as none.

The I/Q pair's quadrature on mismatch samples
---------------------------------------------

On ten mismatch samples (``make iq-seeds``) the first cut's quadrature error
reaches 6.82 degrees and its image rejection 24.5 dB at ss_cold (sample 8),
against 2 degrees and 30 dB; the signed quadrature error spreads with a
sigma of 2.96 degrees there, 1.09 at tt and 1.18 at ff_hot. Two runs of the
ten ss_cold samples with one block's mismatch switched off in a scratch copy
(the kit's mm_ok=0 on each device) gave a sigma of 1.73 degrees without the
lines' mismatch and 2.36 without the latches' and the clock bias's. Switching
devices off moves the kit's draws of every later device, so these are other
samples, and the split is a statistical one: about 2.4 degrees from the lines
and 1.8 from the latches, the cores' share too small to read. Near the
threshold at ss_cold each line stage's current moves by some 10% for one
sigma of threshold, so each stage's delay does too.

A second attempt doubled every device of the four lines (the input stage
at 100 uA): at ss_cold on the same ten seeds the worst quadrature error fell
to 3.03 degrees and the worst image rejection rose to 30.6 dB, but the gain
match worsened to 0.386 dB, and nominally the LO at the gates fell to 245 mV,
its edges slowed to 120 ps and the stack margins fell to -67.7 and -70.4 mV,
because the doubled input stage loads the latch outputs. A third attempt
doubled the predriver and the driver only, with the predriver's coupling
capacitor doubled too: the 50 uA input stage cannot drive it at ss_cold, the
LO fell to 202 mV with 235 ps edges, and the worst image rejection was 24.2 dB.
Neither was kept. Halving the lines' share needs four times their area and,
to keep the edges, four times their current and a latch that drives it; the
first cut stands and the three rows stay in the pending list.

The I/Q pair's LO gate resistors
--------------------------------

The LO gate resistors are 16.5 um of rhigh, 54 kohm at tt but 35 kohm at
ff_hot (bcs, 85 C), where with the divider's 26 fF and about 63 fF of quad
gate their time constant is 3.0 ns, seven LO periods, under the plan's ten.
Lengthened to 25 um (81, 53 and 118 kohm at tt, ff_hot and ss_cold) it was
ten periods at 2.3 GHz or more at every corner, but in the CI run on a
clean clone of a594a73 the stack margins at ss_cold fell from -3.07 to
-6.01 mV (I) and from -2.24 to -10.54 mV (Q) at code 63, and code 0 missed
too (-1.91 and -7.68 mV where it had met by 0.98 and 0.60 mV). On the ten
mismatch samples the worst quadrature error at ss_cold rose from 6.82 to
8.14 degrees and the worst image rejection fell from 24.5 to 22.9 dB, on
the same seeds. The likely cause is the charge that the quad gate's
nonlinear capacitance pumps through the 26 fF coupling capacitor: a larger
resistor returns less of it, so the gate's mean falls; the gate's mean was
not probed. The 16.5 um resistors were put back, and the time constant at
ff_hot stays in the pending list.

The I/Q pair's settling span
----------------------------

When the settling bench was shortened to end 620 ns after EN, the span
that gives each IF common mode's final level was cut from 50 to 20 ns, and
the unit test of a channel that settles with an 80 ns time constant in a
300 ns record, which must fail as not settled, passed with a settling time
instead: over 20 ns the still-moving channel looks settled. The test had
been replaced by one with a 3 mV wander. The span is 50 ns again and both
tests stand; at every corner the pair settles more than 80 ns before the
last 50 ns of the run.
