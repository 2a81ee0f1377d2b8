Mismatch sweep
==============

The mismatch sweep runs the detector and comparator at the levels of the whole chain (``resolve``), the fine tuning (``tune``) and the receive chain (``rf``) at the typical corner (tt, 1.2 V, 27 C) with 30 fixed-seed mismatch samples, on schematic transistors. Every ``tune`` and ``rf`` sample runs at each band, and ``rf`` searches its fine code again in each sample. The comparator margin is the input on the side of the right decision, which does not subtract the comparator's offset, so it equals the detector step wherever every decision is right. A sample that gave no value is left out of its row's count and named under the verdicts. Sigma is the sample standard deviation. The worst sample is the least of a figure with a lower limit, a margin or a step, the greatest of a figure with an upper limit, and for a gain peak the sample farthest from the mean.

``make mc`` runs ``signoff sim benches/mismatch.toml resolve tune rf --corner tt --samples 30 -j 4``. The run of 2026-12-24 at commit a48fd65 took 25 minutes. The tables are generated from the run's output by benches/sweep_table.py.

.. list-table::
   :header-rows: 1

   * - Figure
     - Band
     - Unit
     - Samples
     - Mean
     - Sigma
     - Worst
   * - detector and comparator decisions on a 3% level step, either way, with mismatch
     - 
     - 
     - 30
     - 0
     - 0
     - 0
   * - comparator margin, least of four strobes
     - 
     - mV
     - 30
     - 11.03
     - 0.5351
     - 9.885
   * - detector step for 3%, least of four
     - 
     - mV
     - 30
     - 11.09
     - 0.5207
     - 9.993
   * - fine step, largest
     - 0
     - %
     - 30
     - 1.836
     - 0.002314
     - 1.841
   * - fine step, largest
     - 1
     - %
     - 30
     - 1.846
     - 0.00279
     - 1.854
   * - fine step, largest
     - 2
     - %
     - 30
     - 1.788
     - 0.001492
     - 1.791
   * - fine step, largest
     - 3
     - %
     - 30
     - 1.803
     - 0.001547
     - 1.805
   * - fine span
     - 0
     - %
     - 30
     - 12.41
     - 0.01076
     - 12.39
   * - fine span
     - 1
     - %
     - 30
     - 12.38
     - 0.007845
     - 12.37
   * - fine span
     - 2
     - %
     - 30
     - 12.43
     - 0.006648
     - 12.41
   * - fine span
     - 3
     - %
     - 30
     - 12.43
     - 0.005632
     - 12.41
   * - gain peak of code 0
     - 0
     - MHz
     - 30
     - 1140
     - 0.2796
     - 1141
   * - gain peak of code 0
     - 1
     - MHz
     - 30
     - 883.2
     - 0.1404
     - 882.9
   * - gain peak of code 0
     - 2
     - MHz
     - 30
     - 754.8
     - 0.09287
     - 754.7
   * - gain peak of code 0
     - 3
     - MHz
     - 30
     - 680.2
     - 0.0667
     - 680.3
   * - gain peak of code 1
     - 0
     - MHz
     - 30
     - 1121
     - 0.2665
     - 1120
   * - gain peak of code 1
     - 1
     - MHz
     - 30
     - 867.9
     - 0.1352
     - 867.6
   * - gain peak of code 1
     - 2
     - MHz
     - 30
     - 742.2
     - 0.09148
     - 742.3
   * - gain peak of code 1
     - 3
     - MHz
     - 30
     - 668.7
     - 0.06531
     - 668.8
   * - gain peak of code 2
     - 0
     - MHz
     - 30
     - 1103
     - 0.2566
     - 1103
   * - gain peak of code 2
     - 1
     - MHz
     - 30
     - 853.4
     - 0.1295
     - 853.1
   * - gain peak of code 2
     - 2
     - MHz
     - 30
     - 729.5
     - 0.08838
     - 729.3
   * - gain peak of code 2
     - 3
     - MHz
     - 30
     - 657.6
     - 0.06373
     - 657.7
   * - gain peak of code 3
     - 0
     - MHz
     - 30
     - 1083
     - 0.2539
     - 1084
   * - gain peak of code 3
     - 1
     - MHz
     - 30
     - 838.7
     - 0.1255
     - 838.4
   * - gain peak of code 3
     - 2
     - MHz
     - 30
     - 716.9
     - 0.08276
     - 716.7
   * - gain peak of code 3
     - 3
     - MHz
     - 30
     - 646.2
     - 0.05989
     - 646.3
   * - gain peak of code 4
     - 0
     - MHz
     - 30
     - 1064
     - 0.2435
     - 1064
   * - gain peak of code 4
     - 1
     - MHz
     - 30
     - 823.7
     - 0.1203
     - 823.4
   * - gain peak of code 4
     - 2
     - MHz
     - 30
     - 704.4
     - 0.07783
     - 704.5
   * - gain peak of code 4
     - 3
     - MHz
     - 30
     - 634.6
     - 0.05746
     - 634.8
   * - gain peak of code 5
     - 0
     - MHz
     - 30
     - 1045
     - 0.2302
     - 1046
   * - gain peak of code 5
     - 1
     - MHz
     - 30
     - 809.6
     - 0.1117
     - 809.4
   * - gain peak of code 5
     - 2
     - MHz
     - 30
     - 691.8
     - 0.07232
     - 691.9
   * - gain peak of code 5
     - 3
     - MHz
     - 30
     - 623.5
     - 0.05228
     - 623.6
   * - gain peak of code 6
     - 0
     - MHz
     - 30
     - 1027
     - 0.2154
     - 1027
   * - gain peak of code 6
     - 1
     - MHz
     - 30
     - 795.2
     - 0.102
     - 795
   * - gain peak of code 6
     - 2
     - MHz
     - 30
     - 679.3
     - 0.06571
     - 679.2
   * - gain peak of code 6
     - 3
     - MHz
     - 30
     - 611.9
     - 0.04964
     - 612
   * - gain peak of code 7
     - 0
     - MHz
     - 30
     - 1007
     - 0.2082
     - 1008
   * - gain peak of code 7
     - 1
     - MHz
     - 30
     - 780.4
     - 0.09884
     - 780.2
   * - gain peak of code 7
     - 2
     - MHz
     - 30
     - 666.6
     - 0.06448
     - 666.5
   * - gain peak of code 7
     - 3
     - MHz
     - 30
     - 600.7
     - 0.04729
     - 600.8
   * - pad gain at the searched code
     - 0
     - dB
     - 30
     - 20.56
     - 0.2126
     - 20.18
   * - pad gain at the searched code
     - 1
     - dB
     - 30
     - 17.98
     - 0.2269
     - 17.55
   * - pad gain at the searched code
     - 2
     - dB
     - 30
     - 16.68
     - 0.2303
     - 16.25
   * - pad gain at the searched code
     - 3
     - dB
     - 30
     - 15.88
     - 0.2313
     - 15.45
   * - s11 at the searched code
     - 0
     - dB
     - 30
     - -10.86
     - 0.1295
     - -10.59
   * - s11 at the searched code
     - 1
     - dB
     - 30
     - -12.01
     - 0.08105
     - -11.86
   * - s11 at the searched code
     - 2
     - dB
     - 30
     - -12.04
     - 0.05714
     - -11.94
   * - s11 at the searched code
     - 3
     - dB
     - 30
     - -11.73
     - 0.04176
     - -11.62
   * - hr3 at the searched code
     - 0
     - dB
     - 30
     - 39.38
     - 0.07839
     - 39.24
   * - hr3 at the searched code
     - 1
     - dB
     - 30
     - 36.42
     - 0.04513
     - 36.33
   * - hr3 at the searched code
     - 2
     - dB
     - 30
     - 35.09
     - 0.03274
     - 35.04
   * - hr3 at the searched code
     - 3
     - dB
     - 30
     - 34.34
     - 0.02666
     - 34.29

Verdicts
--------

signoff judges every sample of a row that has a limit of the specification. A row whose worst case names no sample is the run without mismatch.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - Limit
     - Verdict
   * - ``gain``
     - 15.8062 dB
     - band 3
     - at least 10
     - met on the schematic
   * - ``hr3``
     - 34.3383 dB
     - band 3
     - at least 25
     - met on the schematic
   * - ``s11``
     - -10.8449 dB
     - band 0
     - at most -8
     - met on the schematic
   * - ``fine_span``
     - 12.3836 %
     - band 1
     - at least 14
     - missed on the schematic
   * - ``fine_step``
     - 1.84639 %
     - band 1
     - at most 2
     - met on the schematic
   * - ``resolve``
     - 0
     - sample 1
     - at most 0
     - met on the schematic
   * - ``mc_fine_step``
     - 1.8541 %
     - band 1, sample 24
     - at most 2
     - met on the schematic
   * - ``mc_fine_span``
     - 12.3664 %
     - band 1, sample 1
     - at least 14
     - missed on the schematic
   * - ``mc_gain``
     - 15.4481 dB
     - band 3, sample 29
     - at least 10
     - met on the schematic
   * - ``mc_s11``
     - -10.5896 dB
     - band 0, sample 21
     - at most -8
     - met on the schematic
   * - ``mc_hr3``
     - 34.2882 dB
     - band 3, sample 19
     - at least 25
     - met on the schematic
