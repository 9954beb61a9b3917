I/Q pair on ten mismatch samples
================================

``make iq-seeds`` runs the I/Q pair's rows that the plan takes on ten
mismatch samples, from a configuration of the project's own,
bench/iq_seeds.toml: the gain bench (image rejection, quadrature error and
gain match) and the feedthrough bench at tt, ss_cold and ff_hot, and the trim
search on each channel at tt. It writes build/iq_seeds.log. Nothing here runs
in CI, which runs the image rejection on the first three samples at tt only.

The figures below are from one run of ``make iq-seeds`` here on 26 December
2026 on commit c29676a, which took 994 s of wall time on 8 cores with
nothing else running. The cores and DACs are their extracted netlists
(capacitance only), and the shared bias block and the divider are schematics
with estimated wire loads. The samples are the kit's mismatch models with
ngspice seeds 1 to 10, the same at every corner. Bold figures miss their
bound.

An earlier run on commit 0a2213d, with LO gate resistors of 16.5 um of rhigh
(54 kohm at tt, 35 kohm at ff_hot) where they are now 25 um, gave the same
rows missed with somewhat smaller worst figures at ss_cold: 24.5 dB, 6.82
degrees and 0.368 dB, and 33.6, 2.19 and 0.163 at tt. The resistors were
lengthened so that their time constant is ten LO periods at every corner;
why the longer time constant moves the mismatch samples was not analysed.

Image rejection, quadrature and feedthrough
-------------------------------------------

The gain bench takes LO2 at 4.8 GHz and 0.4 V differential peak from
100 ohm and the RF at 2.42 GHz and -50 dBm, with both trim codes at 32. The
feedthrough is the worse channel's IF at 2.4 GHz against the LO at the quad
gates, and at 4.8 GHz against the LO2 at the pins.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Image rejection (dB, at least 30)
     - Quadrature error (deg, at most 2)
     - Gain match (dB, at most 0.2)
     - LO feedthrough (dB, at most -35)
     - LO2 feedthrough (dB, at most -35)
   * - tt
     - 1
     - 40.6
     - 1.01
     - 0.050
     - -48.5
     - -75.5
   * -
     - 2
     - 35.8
     - 1.49
     - 0.165
     - -61.6
     - -81.2
   * -
     - 3
     - 36.9
     - 1.61
     - 0.053
     - -52.8
     - -82.2
   * -
     - 4
     - 42.8
     - 0.16
     - 0.123
     - -47.5
     - -72.9
   * -
     - 5
     - 41.2
     - 0.11
     - 0.151
     - -46.4
     - -80.7
   * -
     - 6
     - 45.0
     - 0.64
     - 0.018
     - -42.4
     - -69.8
   * -
     - 7
     - 37.3
     - 1.56
     - 0.019
     - -50.6
     - -78.6
   * -
     - 8
     - 32.9
     - **2.06**
     - **0.236**
     - -40.0
     - -69.6
   * -
     - 9
     - 40.5
     - 0.14
     - 0.163
     - -57.8
     - -71.2
   * -
     - 10
     - 42.9
     - 0.69
     - 0.068
     - -47.3
     - -76.4
   * - ss_cold
     - 1
     - 31.9
     - **2.89**
     - 0.063
     - -46.0
     - -75.0
   * -
     - 2
     - 31.3
     - **3.12**
     - 0.007
     - -59.0
     - -79.9
   * -
     - 3
     - **29.2**
     - **3.96**
     - 0.038
     - -50.7
     - -80.8
   * -
     - 4
     - 30.6
     - 1.52
     - **0.455**
     - -45.1
     - -71.6
   * -
     - 5
     - 35.4
     - 1.92
     - 0.048
     - -44.3
     - -79.3
   * -
     - 6
     - 41.2
     - 0.99
     - 0.022
     - -40.8
     - -69.0
   * -
     - 7
     - **28.9**
     - **3.65**
     - **0.289**
     - -49.2
     - -78.4
   * -
     - 8
     - **22.9**
     - **8.14**
     - 0.186
     - -37.8
     - -69.1
   * -
     - 9
     - 45.0
     - 0.65
     - 0.005
     - -55.1
     - -70.1
   * -
     - 10
     - 36.4
     - 1.71
     - 0.051
     - -45.6
     - -73.3
   * - ff_hot
     - 1
     - 38.9
     - 1.30
     - 0.023
     - -49.1
     - -74.8
   * -
     - 2
     - 39.2
     - 0.48
     - 0.177
     - -62.9
     - -82.3
   * -
     - 3
     - 42.8
     - 0.78
     - 0.041
     - -53.7
     - -83.5
   * -
     - 4
     - 50.6
     - 0.10
     - 0.049
     - -47.9
     - -72.0
   * -
     - 5
     - 37.7
     - 0.24
     - **0.225**
     - -47.0
     - -81.7
   * -
     - 6
     - 45.2
     - 0.58
     - 0.037
     - -42.9
     - -69.8
   * -
     - 7
     - 35.0
     - **2.02**
     - 0.042
     - -51.0
     - -80.6
   * -
     - 8
     - 33.5
     - **2.30**
     - 0.111
     - -40.4
     - -70.1
   * -
     - 9
     - 39.4
     - 0.57
     - 0.166
     - -57.7
     - -71.5
   * -
     - 10
     - 43.9
     - 0.69
     - 0.033
     - -47.9
     - -75.6

Rows: iq_image_samples misses at ss_cold, three of thirty values under
30 dB (samples 3, 7 and 8), the worst 22.9 dB at sample 8;
iq_quadrature_samples misses at every corner, eight of thirty values over
2 degrees, the worst 8.14 degrees at ss_cold sample 8;
iq_gain_match_samples misses at every corner, four of thirty values over
0.2 dB, the worst 0.455 dB at ss_cold sample 4. Both feedthrough rows are
met, the worst -37.8 dB (LO, ss_cold sample 8) and -69.0 dB (LO2, ss_cold
sample 6). The three missed rows stay in signoff/pending.

The misses come from the timing of the LO edges, which mismatch moves most
at ss_cold, where the lines' 10 to 90% edges at the quad gates are 108 ps
nominally: the signed quadrature error has a sigma of 1.06, 3.52 and 1.18
degrees at tt, ss_cold and ff_hot (1.09, 2.96 and 1.18 in the earlier run).
Two runs of the ten ss_cold samples of the earlier circuits in a scratch
copy with one block's mismatch switched off put about 2.4 degrees of the
earlier 2.96 on the four lines and 1.8 on the latches. Two further attempts
on the lines, each run on the ten ss_cold samples and on the swing bench at
ss_cold with the earlier gate resistors, are in the design failures under "The I/Q pair's quadrature on
mismatch samples"; neither was kept.

Trim
----

The trim bench searches each channel's code at tt with LO2 running and the
RF terminated, the I code first with the Q code at 32, then the Q code with
the I code kept, and reads both offsets again at the kept codes. Each
channel's untrimmed offset is the first point of its search, at code 32
(the Q channel's with the I code already kept). The offsets are magnitudes
in mV.

.. list-table::
   :header-rows: 1

   * - Sample
     - Untrimmed I
     - Untrimmed Q
     - Code I
     - Code Q
     - Residual I
     - Residual Q
     - Worse (at most 1)
   * - 1
     - 2.72
     - 2.06
     - 30
     - 31
     - 0.428
     - 0.425
     - 0.428
   * - 2
     - 2.78
     - 1.91
     - 34
     - 31
     - 0.215
     - 0.288
     - 0.288
   * - 3
     - 2.66
     - 2.52
     - 34
     - 34
     - 0.491
     - 0.568
     - 0.568
   * - 4
     - 3.74
     - 0.99
     - 29
     - 31
     - 0.394
     - 0.314
     - 0.394
   * - 5
     - 1.37
     - 1.36
     - 31
     - 33
     - 0.023
     - 0.087
     - 0.087
   * - 6
     - 5.24
     - 0.31
     - 28
     - 32
     - 0.706
     - 0.311
     - 0.706
   * - 7
     - 4.34
     - 2.19
     - 35
     - 33
     - 0.183
     - 0.697
     - 0.697
   * - 8
     - 3.55
     - 7.24
     - 29
     - 37
     - 0.676
     - 0.005
     - 0.676
   * - 9
     - 2.68
     - 6.94
     - 30
     - 37
     - 0.274
     - 0.432
     - 0.432
   * - 10
     - 2.06
     - 2.86
     - 31
     - 34
     - 0.461
     - 0.233
     - 0.461

Row iq_trimmed is met: the worst residual is 0.706 mV, on the I channel of
sample 6 (0.704 mV, on the Q channel of sample 7, in the earlier run).
