Mismatch sweep
==============

The mismatch sweep runs the detector and comparator through the whole chain (``resolve``), the fine tuning (``tune``) and the receive chain (``rf``) at the typical corner (tt, 1.2 V, 27 C) with 30 fixed-seed mismatch samples, on schematic transistors. Every ``tune`` and ``rf`` sample runs at each band, and ``rf`` searches its fine code again in each sample. The comparator margin is the input on the side of the right decision, which does not subtract the comparator's offset, so it equals the detector step wherever every decision is right. A sample that gave no value is left out of its row's count and named under the verdicts. Sigma is the sample standard deviation. The worst sample is the least of a figure with a lower limit, a margin or a step, the greatest of a figure with an upper limit, and for a gain peak the sample farthest from the mean.

``make mc`` runs ``signoff sim benches/mismatch.toml resolve tune rf --corner tt --samples 30 -j 2``. The run of 2026-12-24 at commit b0b44fe took 42 minutes on two cores. Its figures are a snapshot of that commit, taken while the coil, the banks and the detector were being re-centred. The tables are generated from the run's output by benches/sweep_table.py.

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
     - 8.066
     - 0.4518
     - 6.897
   * - detector step for 3%, least of four
     - 
     - mV
     - 30
     - 8.066
     - 0.4518
     - 6.897
   * - fine step, largest
     - 0
     - %
     - 30
     - 1.845
     - 0.01007
     - 1.864
   * - fine step, largest
     - 1
     - %
     - 30
     - 1.824
     - 0.00532
     - 1.836
   * - fine step, largest
     - 2
     - %
     - 30
     - 1.856
     - 0.00626
     - 1.866
   * - fine step, largest
     - 3
     - %
     - 30
     - 1.849
     - 0.005037
     - 1.86
   * - fine span
     - 0
     - %
     - 30
     - 12.39
     - 0.04305
     - 12.32
   * - fine span
     - 1
     - %
     - 30
     - 12.54
     - 0.02494
     - 12.49
   * - fine span
     - 2
     - %
     - 30
     - 12.6
     - 0.01784
     - 12.56
   * - fine span
     - 3
     - %
     - 30
     - 12.64
     - 0.01573
     - 12.61
   * - gain peak of code 0
     - 0
     - MHz
     - 30
     - 1137
     - 1.145
     - 1139
   * - gain peak of code 0
     - 1
     - MHz
     - 30
     - 882.5
     - 0.4987
     - 883.5
   * - gain peak of code 0
     - 2
     - MHz
     - 30
     - 755.2
     - 0.3129
     - 756
   * - gain peak of code 0
     - 3
     - MHz
     - 30
     - 681
     - 0.2209
     - 681.5
   * - gain peak of code 1
     - 0
     - MHz
     - 30
     - 1118
     - 1.076
     - 1116
   * - gain peak of code 1
     - 1
     - MHz
     - 30
     - 867.4
     - 0.4738
     - 866.5
   * - gain peak of code 1
     - 2
     - MHz
     - 30
     - 742
     - 0.2986
     - 742.7
   * - gain peak of code 1
     - 3
     - MHz
     - 30
     - 669.2
     - 0.2093
     - 668.7
   * - gain peak of code 2
     - 0
     - MHz
     - 30
     - 1100
     - 1.042
     - 1098
   * - gain peak of code 2
     - 1
     - MHz
     - 30
     - 853.2
     - 0.4625
     - 852.2
   * - gain peak of code 2
     - 2
     - MHz
     - 30
     - 729.6
     - 0.2959
     - 730.3
   * - gain peak of code 2
     - 3
     - MHz
     - 30
     - 658
     - 0.209
     - 657.6
   * - gain peak of code 3
     - 0
     - MHz
     - 30
     - 1081
     - 0.9762
     - 1079
   * - gain peak of code 3
     - 1
     - MHz
     - 30
     - 838.2
     - 0.424
     - 837.3
   * - gain peak of code 3
     - 2
     - MHz
     - 30
     - 717
     - 0.2757
     - 716.4
   * - gain peak of code 3
     - 3
     - MHz
     - 30
     - 646.5
     - 0.1912
     - 646
   * - gain peak of code 4
     - 0
     - MHz
     - 30
     - 1061
     - 0.9076
     - 1059
   * - gain peak of code 4
     - 1
     - MHz
     - 30
     - 823.3
     - 0.395
     - 822.3
   * - gain peak of code 4
     - 2
     - MHz
     - 30
     - 704.2
     - 0.2604
     - 703.6
   * - gain peak of code 4
     - 3
     - MHz
     - 30
     - 634.7
     - 0.182
     - 634.3
   * - gain peak of code 5
     - 0
     - MHz
     - 30
     - 1043
     - 0.8341
     - 1041
   * - gain peak of code 5
     - 1
     - MHz
     - 30
     - 808.5
     - 0.366
     - 807.7
   * - gain peak of code 5
     - 2
     - MHz
     - 30
     - 691.4
     - 0.2408
     - 690.9
   * - gain peak of code 5
     - 3
     - MHz
     - 30
     - 623.1
     - 0.1686
     - 622.7
   * - gain peak of code 6
     - 0
     - MHz
     - 30
     - 1024
     - 0.7935
     - 1022
   * - gain peak of code 6
     - 1
     - MHz
     - 30
     - 793.4
     - 0.3566
     - 792.6
   * - gain peak of code 6
     - 2
     - MHz
     - 30
     - 678.6
     - 0.2425
     - 678
   * - gain peak of code 6
     - 3
     - MHz
     - 30
     - 611.7
     - 0.1709
     - 611.2
   * - gain peak of code 7
     - 0
     - MHz
     - 30
     - 1004
     - 0.7553
     - 1003
   * - gain peak of code 7
     - 1
     - MHz
     - 30
     - 778.5
     - 0.3375
     - 777.7
   * - gain peak of code 7
     - 2
     - MHz
     - 30
     - 665.8
     - 0.2226
     - 665.3
   * - gain peak of code 7
     - 3
     - MHz
     - 30
     - 600.1
     - 0.157
     - 599.7
   * - pad gain at the searched code
     - 0
     - dB
     - 30
     - 21.12
     - 0.2178
     - 20.76
   * - pad gain at the searched code
     - 1
     - dB
     - 30
     - 18.66
     - 0.2365
     - 18.15
   * - pad gain at the searched code
     - 2
     - dB
     - 30
     - 17.54
     - 0.2458
     - 16.99
   * - pad gain at the searched code
     - 3
     - dB
     - 30
     - 16.74
     - 0.2508
     - 16.18
   * - s11 at the searched code
     - 0
     - dB
     - 30
     - -11.63
     - 0.5862
     - -10.58
   * - s11 at the searched code
     - 1
     - dB
     - 30
     - -12.17
     - 0.2847
     - -11.66
   * - s11 at the searched code
     - 2
     - dB
     - 30
     - -11.95
     - 0.1993
     - -11.54
   * - s11 at the searched code
     - 3
     - dB
     - 30
     - -11.56
     - 0.1358
     - -11.32
   * - hr3 at the searched code
     - 0
     - dB
     - 30
     - 39.65
     - 0.1695
     - 39.31
   * - hr3 at the searched code
     - 1
     - dB
     - 30
     - 36.88
     - 0.08215
     - 36.72
   * - hr3 at the searched code
     - 2
     - dB
     - 30
     - 35.71
     - 0.05838
     - 35.6
   * - hr3 at the searched code
     - 3
     - dB
     - 30
     - 34.95
     - 0.04394
     - 34.86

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
     - 16.6797 dB
     - band 3
     - at least 10
     - met on the schematic
   * - ``hr3``
     - 34.9479 dB
     - band 3
     - at least 25
     - met on the schematic
   * - ``s11``
     - -11.5555 dB
     - band 3
     - at most -8
     - met on the schematic
   * - ``fine_span``
     - 12.3897 %
     - band 0
     - at least 14
     - missed on the schematic
   * - ``fine_step``
     - 1.85577 %
     - band 2
     - at most 2
     - met on the schematic
   * - ``resolve``
     - 0
     - sample 1
     - at most 0
     - met on the schematic
   * - ``mc_fine_step``
     - 1.8662 %
     - band 2, sample 9
     - at most 2
     - met on the schematic
   * - ``mc_fine_span``
     - 12.3206 %
     - band 0, sample 17
     - at least 14
     - missed on the schematic
   * - ``mc_gain``
     - 16.184 dB
     - band 3, sample 10
     - at least 10
     - met on the schematic
   * - ``mc_s11``
     - -10.5772 dB
     - band 0, sample 24
     - at most -8
     - met on the schematic
   * - ``mc_hr3``
     - 34.8638 dB
     - band 3, sample 19
     - at least 25
     - met on the schematic
