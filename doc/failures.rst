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
The pair then has 63 mV of static margin at the slow corner.

Gain at the RF sweep edges
--------------------------

With a 48 um pair, a 0.9 kohm load and an LO of 0.3 V the gain at 2.5 GHz
(100 MHz IF) was 7.1 dB at tt, short of the 8 dB row. The pair's gm and the
LO drive at the quad gates were both too low. The pair was widened to 80 um,
the load set to 1 kohm and the LO amplitude chosen at 0.4 V from the sweep,
which gives 8.3 dB at 2.5 GHz.

Note that the wider pair runs at a gm/Id near 15 /V, so its own 1 dB input
is likely under the 0.15 V budgeted at the gates. It has not been measured
yet, because the model command that measures it is not built.

Trim DAC DNL at mid-scale
-------------------------

The first DAC bench gave a worst DNL of 0.7 to 1.0 LSB on every sample at
tt, always at the step from code 31 to 32. Every bit had the same 1 um output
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
