I/Q pair on ten mismatch samples
================================

``make iq-seeds`` runs the I/Q pair's rows that the plan takes on ten
mismatch samples, from a configuration of the project's own,
bench/iq_seeds.toml: the gain bench (image rejection, quadrature error and
gain match) and the feedthrough bench at tt, ss_cold and ff_hot, and the trim
search on each channel at tt. It writes build/iq_seeds.log. Nothing here runs
in CI, which runs the image rejection on the first three samples at tt only.

The figures below are from one run of ``make iq-seeds`` here on 26 December
2026, on commit 08e9d69, whose circuits are the ones committed now, which took
910 s of wall time on 8 cores with a one-core run of the settling bench
beside it. The cores and DACs are their extracted netlists (capacitance
only), and the shared bias block and the divider are schematics with
estimated wire loads. The samples are the kit's mismatch models with
ngspice seeds 1 to 10, the same at every corner. Bold figures miss their
bound.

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
     - 40.2
     - 1.07
     - 0.054
     - -48.6
     - -75.4
   * -
     - 2
     - 36.2
     - 1.47
     - 0.151
     - -61.7
     - -81.3
   * -
     - 3
     - 37.2
     - 1.54
     - 0.057
     - -52.9
     - -82.1
   * -
     - 4
     - 46.3
     - 0.03
     - 0.084
     - -47.5
     - -72.7
   * -
     - 5
     - 40.6
     - 0.02
     - 0.163
     - -46.4
     - -80.6
   * -
     - 6
     - 47.6
     - 0.37
     - 0.046
     - -42.4
     - -69.7
   * -
     - 7
     - 37.0
     - 1.62
     - 0.008
     - -50.6
     - -78.8
   * -
     - 8
     - 33.6
     - **2.19**
     - 0.143
     - -40.0
     - -69.5
   * -
     - 9
     - 41.1
     - 0.11
     - 0.152
     - -57.8
     - -71.2
   * -
     - 10
     - 41.7
     - 0.89
     - 0.045
     - -47.4
     - -76.1
   * - ss_cold
     - 1
     - 33.9
     - **2.30**
     - 0.026
     - -46.0
     - -74.9
   * -
     - 2
     - 31.8
     - **2.94**
     - 0.030
     - -59.1
     - -79.9
   * -
     - 3
     - **29.3**
     - **3.94**
     - 0.005
     - -50.8
     - -80.7
   * -
     - 4
     - 32.9
     - 0.91
     - **0.368**
     - -45.2
     - -71.3
   * -
     - 5
     - 39.3
     - 1.24
     - 0.009
     - -44.3
     - -80.0
   * -
     - 6
     - 46.2
     - 0.47
     - 0.047
     - -40.9
     - -69.3
   * -
     - 7
     - 30.3
     - **3.20**
     - **0.216**
     - -49.2
     - -78.8
   * -
     - 8
     - **24.5**
     - **6.82**
     - 0.081
     - -37.9
     - -69.1
   * -
     - 9
     - 46.3
     - 0.55
     - 0.004
     - -55.1
     - -70.1
   * -
     - 10
     - 37.2
     - 1.54
     - 0.046
     - -45.6
     - -73.2
   * - ff_hot
     - 1
     - 39.0
     - 1.27
     - 0.027
     - -49.1
     - -74.8
   * -
     - 2
     - 39.3
     - 0.52
     - 0.172
     - -62.9
     - -82.3
   * -
     - 3
     - 43.3
     - 0.73
     - 0.042
     - -53.7
     - -83.3
   * -
     - 4
     - 54.9
     - 0.07
     - 0.029
     - -48.0
     - -72.0
   * -
     - 5
     - 38.0
     - 0.34
     - **0.212**
     - -47.0
     - -81.5
   * -
     - 6
     - 42.3
     - 0.84
     - 0.036
     - -42.9
     - -69.6
   * -
     - 7
     - 34.7
     - **2.08**
     - 0.044
     - -51.0
     - -80.6
   * -
     - 8
     - 34.1
     - **2.10**
     - 0.132
     - -40.4
     - -70.0
   * -
     - 9
     - 39.7
     - 0.53
     - 0.162
     - -57.7
     - -71.4
   * -
     - 10
     - 42.3
     - 0.83
     - 0.042
     - -47.9
     - -75.4
Rows: iq_image_samples misses at ss_cold (24.5 dB at sample 8, 29.3 dB at
sample 3); iq_quadrature_samples misses at every corner, eight of thirty
values over 2 degrees, the worst 6.82 degrees at ss_cold sample 8;
iq_gain_match_samples misses at ss_cold and ff_hot, three of thirty values
over 0.2 dB, the worst 0.368 dB at ss_cold sample 4. Both feedthrough rows
are met, the worst -37.9 dB (LO) and -69.1 dB (LO2) at ss_cold sample 8.
The three missed rows stay in signoff/pending.

A second run of ``make iq-seeds`` on commit c29676a, whose LO gate
resistors were 25 um of rhigh instead of 16.5 um, took 994 s and missed the
same three rows by more: 32.9, 22.9 and 33.5 dB, 2.06, 8.14 and 2.30
degrees, and 0.236, 0.455 and 0.225 dB at tt, ss_cold and ff_hot, with the
trim met (0.706 mV). Those resistors were not kept (design failures, "The
I/Q pair's LO gate resistors"), so the tables are from the first run, whose
circuits are the ones committed now.

The misses come from the timing of the LO edges, which mismatch moves most
at ss_cold, where the lines' 10 to 90% edges at the quad gates are 108 ps
nominally: the signed quadrature error has a sigma of 1.09, 2.96 and 1.18
degrees at tt, ss_cold and ff_hot. Two runs of the ten ss_cold samples in a
scratch copy with one block's mismatch switched off put about 2.4 degrees of
that sigma on the four lines and 1.8 on the latches. Two further attempts on
the lines, each run on the ten ss_cold samples and on the swing bench at
ss_cold, are in the design failures under "The I/Q pair's quadrature on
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
     - 2.73
     - 2.08
     - 30
     - 31
     - 0.419
     - 0.439
     - 0.439
   * - 2
     - 2.76
     - 1.90
     - 34
     - 31
     - 0.233
     - 0.272
     - 0.272
   * - 3
     - 2.67
     - 2.53
     - 34
     - 34
     - 0.482
     - 0.560
     - 0.560
   * - 4
     - 3.77
     - 0.93
     - 29
     - 31
     - 0.365
     - 0.372
     - 0.372
   * - 5
     - 1.35
     - 1.36
     - 31
     - 33
     - 0.042
     - 0.081
     - 0.081
   * - 6
     - 5.32
     - 0.28
     - 28
     - 32
     - 0.633
     - 0.282
     - 0.633
   * - 7
     - 4.29
     - 2.20
     - 35
     - 33
     - 0.231
     - 0.704
     - 0.704
   * - 8
     - 3.68
     - 7.26
     - 29
     - 37
     - 0.544
     - 0.027
     - 0.544
   * - 9
     - 2.66
     - 6.93
     - 30
     - 37
     - 0.293
     - 0.437
     - 0.437
   * - 10
     - 2.12
     - 2.83
     - 31
     - 34
     - 0.515
     - 0.264
     - 0.515

Row iq_trimmed is met: the worst residual is 0.704 mV, on the Q channel of
sample 7.
