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
which gave 8.3 dB at 2.5 GHz. The LO was later lowered to 0.35 V for the
headroom (below), which leaves 8.2 dB.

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

Stack headroom at -16 dBm
-------------------------

The swing bench drives the RF at -16 dBm and takes the least Vds - Vdsat of
the tail, the pair and the quad over one IF period. The row is still missed.
The quad always binds, at the trough of its own IF side, because the IF
swings about 0.23 V a side at the slow corner, where the gain is 11 dB. At
that corner the pair current also dips to 0.085 mA at the RF peaks, under
the 0.1 mA bleed, so the quad cuts off there.

Three attempts are recorded, each from the swing bench at the three corners.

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

Moving the levels only shares the deficit out, since the tail and the pair
keep 35 mV and 1 mV at the slow corner in attempt 3. The stack is short by
about 60 mV there, and 75 mV more would be needed for 25 mV on each device.
Less load drop needs a smaller RL or more bleed, and either costs the gain at
the 2.5 GHz edge of the RF sweep (8.2 dB against 8 dB) or cuts the quad off
sooner.

Trim average before settling
----------------------------

The first trim bench averaged the IF from 3 ns to 8 ns. On sample 1 at tt
that read -0.799 mV at code 30 where a 30 ns run settles at -0.846 mV, an
error of 47 uV from the 4 ns time constant of the gate bias resistors and
the coupling caps. The average now runs from 8 ns to 13 ns, which agrees with
the 30 ns run to within 0.1 uV.
