Package sweep
=============

The input network returns through its own ground pin ``vss_rf``, and the stage, follower, detector, comparator and logic return through ``vss``. The specification's gain, HR3, S11 and NF rows are read at the pads with ideal grounds. Its stability rows are judged with the package model of the stability bench, which puts 0.5 nH in series with ``vdd``, 0.5 nH with ``vss`` and 0.05 nH with ``vss_rf``. The package sweep takes the inductance of each of these pins in turn over the values of the tables below, with the other two at that model.

At every point and band the fine code is searched again by the gain from the 50 ohm source at the band target, at 27 C and 1.2 V, as a part is trimmed in its package. The figures are then read at the corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Code
     - the searched fine code
   * - Gain
     - pad gain v(rf_out)/v(rf_in) at the band target
   * - S11
     - input reflection at the band target from the 50 ohm source
   * - K
     - Rollett K, least over 10 MHz to 10 GHz and the eight fine codes, with 50 ohm ports and port 2 held at the output's dc level
   * - Pad HR3
     - pad gain at the band target over pad gain at three times the target
   * - Source HR3
     - the same ratio for the gain from the source, 2 v(rf_out)/v(emf)

Greatest vss_rf inductance
--------------------------

The cp bank and the ``vss_rf`` return resonate near three times the band target, so pad HR3 falls fast with the ``vss_rf`` inductance, while the rejection seen from the source falls more slowly. The table gives the greatest ``vss_rf`` inductance of the sweep at which pad HR3 stays at 25 dB or more and K above 1 at every band, as they do at every smaller value. The first miss is the next value of the sweep, with the bands that miss there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Greatest vss_rf (nH)
     - First miss
   * - ``tt``
     - 0.05
     - 0.075 nH, band 3
   * - ``ss_cold``
     - 0.05
     - 0.075 nH, band 1, band 3
   * - ``ff_hot``
     - 0.05
     - 0.075 nH, band 2, band 3

Over the corners run, the greatest ``vss_rf`` inductance that holds is 0.05 nH.

Summary
-------

Each cell holds the worst of the four bands, which is the least K over all 32 codes, the greatest S11 and the least HR3.

Corner ``tt``
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Inductance (nH)
     - K
     - S11 (dB)
     - Pad HR3 (dB)
     - Source HR3 (dB)
   * - ``vss_rf``
     - 0
     - 7.382
     - -11.9
     - 34.94
     - 46.17
   * - ``vss_rf``
     - 0.025
     - 1.775
     - -11.86
     - 30.65
     - 42.32
   * - ``vss_rf``
     - 0.05
     - 1.487
     - -11.82
     - 27.49
     - 39.61
   * - ``vss_rf``
     - 0.075
     - 1.453
     - -11.78
     - 24.91
     - 37.52
   * - ``vss_rf``
     - 0.1
     - 1.445
     - -11.74
     - 22.67
     - 35.81
   * - ``vss_rf``
     - 0.15
     - 1.441
     - -11.66
     - 17.91
     - 32.86
   * - ``vss_rf``
     - 0.2
     - 1.441
     - -11.59
     - 12.01
     - 30.37
   * - ``vss_rf``
     - 0.3
     - 1.442
     - -11.43
     - -8.362
     - 26.4
   * - ``vss_rf``
     - 0.5
     - 1.443
     - -11.41
     - -2.452
     - 20.89
   * - ``vss_rf``
     - 1
     - 1.445
     - -11.65
     - 7.846
     - 14.04
   * - ``vdd``
     - 0
     - 5.214
     - -12.06
     - 28.51
     - 40.57
   * - ``vdd``
     - 0.2
     - 2.323
     - -11.96
     - 28.29
     - 40.37
   * - ``vdd``
     - 0.5
     - 1.487
     - -11.82
     - 27.49
     - 39.61
   * - ``vdd``
     - 1
     - 1.313
     - -11.71
     - 26.72
     - 38.93
   * - ``vdd``
     - 2
     - 1.26
     - -11.52
     - 26.83
     - 39.35
   * - ``vss``
     - 0
     - 6.82
     - -10.77
     - 26.59
     - 38.93
   * - ``vss``
     - 0.2
     - 2.181
     - -10.69
     - 26.96
     - 39.22
   * - ``vss``
     - 0.5
     - 1.487
     - -11.82
     - 27.49
     - 39.61
   * - ``vss``
     - 1
     - 1.35
     - -11.86
     - 27.68
     - 39.49
   * - ``vss``
     - 2
     - 1.301
     - -11.16
     - 25.03
     - 36.93

Corner ``ss_cold``
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Inductance (nH)
     - K
     - S11 (dB)
     - Pad HR3 (dB)
     - Source HR3 (dB)
   * - ``vss_rf``
     - 0
     - 6.814
     - -12.22
     - 34.97
     - 46.89
   * - ``vss_rf``
     - 0.025
     - 1.8
     - -12.13
     - 30.46
     - 42.85
   * - ``vss_rf``
     - 0.05
     - 1.513
     - -12.05
     - 27.16
     - 40.06
   * - ``vss_rf``
     - 0.075
     - 1.479
     - -11.97
     - 24.48
     - 37.91
   * - ``vss_rf``
     - 0.1
     - 1.47
     - -11.89
     - 22.16
     - 36.1
   * - ``vss_rf``
     - 0.15
     - 1.467
     - -11.73
     - 17.42
     - 33.1
   * - ``vss_rf``
     - 0.2
     - 1.467
     - -11.57
     - 10.76
     - 30.64
   * - ``vss_rf``
     - 0.3
     - 1.466
     - -11.25
     - -0.4795
     - 26.74
   * - ``vss_rf``
     - 0.5
     - 1.462
     - -10.61
     - 0.2609
     - 21.35
   * - ``vss_rf``
     - 1
     - 1.462
     - -9.032
     - 10.26
     - 14.72
   * - ``vdd``
     - 0
     - 4.838
     - -10.61
     - 28.01
     - 40.84
   * - ``vdd``
     - 0.2
     - 2.363
     - -11.03
     - 27.81
     - 40.66
   * - ``vdd``
     - 0.5
     - 1.513
     - -12.05
     - 27.16
     - 40.06
   * - ``vdd``
     - 1
     - 1.323
     - -13.17
     - 26.48
     - 39.46
   * - ``vdd``
     - 2
     - 1.263
     - -10.38
     - 26.5
     - 39.8
   * - ``vss``
     - 0
     - 6.666
     - -9.433
     - 26.42
     - 39.57
   * - ``vss``
     - 0.2
     - 2.26
     - -8.857
     - 26.71
     - 39.77
   * - ``vss``
     - 0.5
     - 1.513
     - -12.05
     - 27.16
     - 40.06
   * - ``vss``
     - 1
     - 1.362
     - -11.3
     - 27.42
     - 39.61
   * - ``vss``
     - 2
     - 1.308
     - -9.646
     - 25.26
     - 37.31

Corner ``ff_hot``
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Inductance (nH)
     - K
     - S11 (dB)
     - Pad HR3 (dB)
     - Source HR3 (dB)
   * - ``vss_rf``
     - 0
     - 6.63
     - -12.35
     - 33.46
     - 45.34
   * - ``vss_rf``
     - 0.025
     - 1.824
     - -12.31
     - 29.3
     - 41.57
   * - ``vss_rf``
     - 0.05
     - 1.504
     - -12.27
     - 26.23
     - 38.9
   * - ``vss_rf``
     - 0.075
     - 1.468
     - -12.23
     - 23.72
     - 36.83
   * - ``vss_rf``
     - 0.1
     - 1.459
     - -12.2
     - 21.55
     - 35.13
   * - ``vss_rf``
     - 0.15
     - 1.455
     - -12.12
     - 17.8
     - 32.33
   * - ``vss_rf``
     - 0.2
     - 1.455
     - -12.05
     - 13.69
     - 29.97
   * - ``vss_rf``
     - 0.3
     - 1.456
     - -11.89
     - -3.744
     - 26.01
   * - ``vss_rf``
     - 0.5
     - 1.458
     - -13.26
     - -6.392
     - 20.49
   * - ``vss_rf``
     - 1
     - 1.46
     - -12.79
     - 7.16
     - 13.6
   * - ``vdd``
     - 0
     - 5.886
     - -12.65
     - 27.46
     - 40.08
   * - ``vdd``
     - 0.2
     - 2.372
     - -12.5
     - 27.21
     - 39.85
   * - ``vdd``
     - 0.5
     - 1.504
     - -12.27
     - 26.23
     - 38.9
   * - ``vdd``
     - 1
     - 1.328
     - -11.92
     - 25.39
     - 38.14
   * - ``vdd``
     - 2
     - 1.274
     - -9.195
     - 25.64
     - 38.64
   * - ``vss``
     - 0
     - 7.427
     - -10.38
     - 25.13
     - 37.97
   * - ``vss``
     - 0.2
     - 2.218
     - -11.87
     - 25.59
     - 38.37
   * - ``vss``
     - 0.5
     - 1.504
     - -12.27
     - 26.23
     - 38.9
   * - ``vss``
     - 1
     - 1.362
     - -14.41
     - 26.56
     - 39.03
   * - ``vss``
     - 2
     - 1.243
     - -8.668
     - 25.73
     - 36.18

Bands
-----

``vss_rf`` at ``tt``
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - K
     - Pad HR3 (dB)
     - Source HR3 (dB)
   * - 0
     - 0
     - 4
     - 17.92
     - -15.55
     - 7.382
     - 43.51
     - 53.53
   * - 0
     - 1
     - 3
     - 17.82
     - -11.9
     - 23.88
     - 38.83
     - 48.24
   * - 0
     - 2
     - 3
     - 16.54
     - -12.29
     - 40.68
     - 36.33
     - 46.89
   * - 0
     - 3
     - 3
     - 15.76
     - -11.93
     - 55.75
     - 34.94
     - 46.17
   * - 0.025
     - 0
     - 4
     - 17.95
     - -15.45
     - 1.775
     - 35.1
     - 45.7
   * - 0.025
     - 1
     - 3
     - 17.82
     - -11.86
     - 2.771
     - 33.43
     - 43.33
   * - 0.025
     - 2
     - 3
     - 16.54
     - -12.25
     - 3.014
     - 31.66
     - 42.68
   * - 0.025
     - 3
     - 3
     - 15.76
     - -11.91
     - 3.165
     - 30.65
     - 42.32
   * - 0.05
     - 0
     - 4
     - 17.97
     - -15.35
     - 1.487
     - 30.27
     - 41.53
   * - 0.05
     - 1
     - 3
     - 17.83
     - -11.82
     - 1.723
     - 29.7
     - 40.13
   * - 0.05
     - 2
     - 3
     - 16.54
     - -12.22
     - 1.812
     - 28.3
     - 39.8
   * - 0.05
     - 3
     - 3
     - 15.76
     - -11.88
     - 1.877
     - 27.49
     - 39.61
   * - 0.075
     - 0
     - 4
     - 17.99
     - -15.25
     - 1.453
     - 26.62
     - 38.63
   * - 0.075
     - 1
     - 3
     - 17.83
     - -11.78
     - 1.558
     - 26.74
     - 37.75
   * - 0.075
     - 2
     - 3
     - 16.54
     - -12.19
     - 1.609
     - 25.58
     - 37.6
   * - 0.075
     - 3
     - 3
     - 15.75
     - -11.86
     - 1.648
     - 24.91
     - 37.52
   * - 0.1
     - 0
     - 4
     - 18.02
     - -15.15
     - 1.445
     - 23.52
     - 36.39
   * - 0.1
     - 1
     - 3
     - 17.84
     - -11.74
     - 1.505
     - 24.19
     - 35.84
   * - 0.1
     - 2
     - 3
     - 16.54
     - -12.16
     - 1.54
     - 23.23
     - 35.82
   * - 0.1
     - 3
     - 3
     - 15.75
     - -11.83
     - 1.57
     - 22.67
     - 35.81
   * - 0.15
     - 0
     - 4
     - 18.06
     - -14.95
     - 1.441
     - 17.91
     - 32.97
   * - 0.15
     - 1
     - 3
     - 17.85
     - -11.66
     - 1.47
     - 19.71
     - 32.86
   * - 0.15
     - 2
     - 3
     - 16.54
     - -12.1
     - 1.493
     - 19.13
     - 33.02
   * - 0.15
     - 3
     - 3
     - 15.74
     - -11.78
     - 1.517
     - 18.76
     - 33.1
   * - 0.2
     - 0
     - 4
     - 18.11
     - -14.76
     - 1.441
     - 12.01
     - 30.37
   * - 0.2
     - 1
     - 3
     - 17.86
     - -11.59
     - 1.458
     - 15.49
     - 30.56
   * - 0.2
     - 2
     - 3
     - 16.54
     - -12.03
     - 1.478
     - 15.36
     - 30.83
   * - 0.2
     - 3
     - 3
     - 15.73
     - -11.73
     - 1.499
     - 15.21
     - 30.98
   * - 0.3
     - 0
     - 4
     - 18.21
     - -14.36
     - 1.442
     - -8.362
     - 26.4
   * - 0.3
     - 1
     - 3
     - 17.88
     - -11.43
     - 1.451
     - 5.505
     - 27.05
   * - 0.3
     - 2
     - 3
     - 16.53
     - -11.91
     - 1.468
     - 7.325
     - 27.49
   * - 0.3
     - 3
     - 3
     - 15.72
     - -11.62
     - 1.487
     - 7.938
     - 27.73
   * - 0.5
     - 0
     - 4
     - 18.43
     - -13.58
     - 1.443
     - 11.62
     - 20.89
   * - 0.5
     - 1
     - 4
     - 15.82
     - -32.91
     - 1.448
     - 3.408
     - 22.12
   * - 0.5
     - 2
     - 3
     - 16.52
     - -11.66
     - 1.463
     - 0.5832
     - 22.89
   * - 0.5
     - 3
     - 3
     - 15.68
     - -11.41
     - 1.482
     - -2.452
     - 23.24
   * - 1
     - 0
     - 4
     - 19.02
     - -11.65
     - 1.445
     - 17.02
     - 14.04
   * - 1
     - 1
     - 4
     - 16.11
     - -29.22
     - 1.447
     - 11.68
     - 15.16
   * - 1
     - 2
     - 4
     - 14.81
     - -25.18
     - 1.462
     - 9.276
     - 16.12
   * - 1
     - 3
     - 4
     - 13.98
     - -19.94
     - 1.48
     - 7.846
     - 16.6

``vdd`` at ``tt``
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - K
     - Pad HR3 (dB)
     - Source HR3 (dB)
   * - 0
     - 0
     - 4
     - 17.48
     - -13.38
     - 5.214
     - 30.54
     - 41.73
   * - 0
     - 1
     - 3
     - 17.71
     - -12.07
     - 8.36
     - 30.97
     - 41.35
   * - 0
     - 2
     - 3
     - 16.49
     - -12.43
     - 10.42
     - 29.54
     - 40.97
   * - 0
     - 3
     - 3
     - 15.72
     - -12.06
     - 12.59
     - 28.51
     - 40.57
   * - 0.2
     - 0
     - 4
     - 17.64
     - -13.95
     - 2.323
     - 30.34
     - 41.52
   * - 0.2
     - 1
     - 3
     - 17.74
     - -11.96
     - 2.693
     - 30.4
     - 40.78
   * - 0.2
     - 2
     - 3
     - 16.5
     - -12.35
     - 2.809
     - 29.13
     - 40.58
   * - 0.2
     - 3
     - 3
     - 15.73
     - -11.99
     - 2.91
     - 28.29
     - 40.37
   * - 0.5
     - 0
     - 4
     - 17.97
     - -15.35
     - 1.487
     - 30.27
     - 41.53
   * - 0.5
     - 1
     - 3
     - 17.83
     - -11.82
     - 1.723
     - 29.7
     - 40.13
   * - 0.5
     - 2
     - 3
     - 16.54
     - -12.22
     - 1.812
     - 28.3
     - 39.8
   * - 0.5
     - 3
     - 3
     - 15.76
     - -11.88
     - 1.877
     - 27.49
     - 39.61
   * - 1
     - 0
     - 4
     - 18.58
     - -20.96
     - 1.313
     - 30.52
     - 42.38
   * - 1
     - 1
     - 3
     - 18.1
     - -11.71
     - 1.563
     - 29.33
     - 39.93
   * - 1
     - 2
     - 3
     - 16.68
     - -12.04
     - 1.645
     - 27.65
     - 39.27
   * - 1
     - 3
     - 3
     - 15.86
     - -11.71
     - 1.688
     - 26.72
     - 38.93
   * - 2
     - 0
     - 3
     - 21.34
     - -12.47
     - 1.26
     - 32.91
     - 43.6
   * - 2
     - 1
     - 3
     - 18.91
     - -13
     - 1.527
     - 29.75
     - 41.15
   * - 2
     - 2
     - 3
     - 17.4
     - -12.18
     - 1.605
     - 27.93
     - 40.02
   * - 2
     - 3
     - 3
     - 16.42
     - -11.52
     - 1.642
     - 26.83
     - 39.35

``vss`` at ``tt``
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - K
     - Pad HR3 (dB)
     - Source HR3 (dB)
   * - 0
     - 0
     - 3
     - 20.77
     - -10.77
     - 6.82
     - 31.33
     - 42.11
   * - 0
     - 1
     - 3
     - 18.06
     - -11.66
     - 21.74
     - 28.48
     - 39.63
   * - 0
     - 2
     - 3
     - 16.69
     - -11.72
     - 19.61
     - 27.25
     - 39.11
   * - 0
     - 3
     - 3
     - 15.87
     - -11.46
     - 16.46
     - 26.59
     - 38.93
   * - 0.2
     - 0
     - 3
     - 20.64
     - -10.69
     - 2.181
     - 32.12
     - 42.03
   * - 0.2
     - 1
     - 3
     - 17.98
     - -12.01
     - 2.632
     - 29.13
     - 40.03
   * - 0.2
     - 2
     - 3
     - 16.65
     - -12
     - 2.884
     - 27.74
     - 39.47
   * - 0.2
     - 3
     - 3
     - 15.84
     - -11.66
     - 3.135
     - 26.96
     - 39.22
   * - 0.5
     - 0
     - 4
     - 17.97
     - -15.35
     - 1.487
     - 30.27
     - 41.53
   * - 0.5
     - 1
     - 3
     - 17.83
     - -11.82
     - 1.723
     - 29.7
     - 40.13
   * - 0.5
     - 2
     - 3
     - 16.54
     - -12.22
     - 1.812
     - 28.3
     - 39.8
   * - 0.5
     - 3
     - 3
     - 15.76
     - -11.88
     - 1.877
     - 27.49
     - 39.61
   * - 1
     - 0
     - 5
     - 16.15
     - -13.98
     - 1.35
     - 28.93
     - 40.34
   * - 1
     - 1
     - 4
     - 15.2
     - -21.82
     - 1.573
     - 27.68
     - 39.49
   * - 1
     - 2
     - 3
     - 16.22
     - -11.86
     - 1.637
     - 28.49
     - 39.5
   * - 1
     - 3
     - 3
     - 15.51
     - -11.95
     - 1.671
     - 27.78
     - 39.61
   * - 2
     - 0
     - 5
     - 17.11
     - -11.16
     - 1.301
     - 29.99
     - 40.96
   * - 2
     - 1
     - 4
     - 13.76
     - -12.98
     - 1.529
     - 26.44
     - 36.93
   * - 2
     - 2
     - 4
     - 12.64
     - -22.11
     - 1.589
     - 25.3
     - 37.55
   * - 2
     - 3
     - 4
     - 12.32
     - -26.81
     - 1.613
     - 25.03
     - 38.24

``vss_rf`` at ``ss_cold``
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - K
     - Pad HR3 (dB)
     - Source HR3 (dB)
   * - 0
     - 0
     - 3
     - 19.46
     - -12.22
     - 6.814
     - 43.14
     - 53.16
   * - 0
     - 1
     - 2
     - 17.45
     - -18.81
     - 24.26
     - 37.65
     - 48.94
   * - 0
     - 2
     - 1
     - 17.82
     - -13.15
     - 43.35
     - 36.58
     - 47.43
   * - 0
     - 3
     - 1
     - 16.69
     - -16.1
     - 60.8
     - 34.97
     - 46.89
   * - 0.025
     - 0
     - 3
     - 19.49
     - -12.13
     - 1.8
     - 35.04
     - 45.71
   * - 0.025
     - 1
     - 2
     - 17.47
     - -18.74
     - 2.879
     - 31.95
     - 43.77
   * - 0.025
     - 2
     - 1
     - 17.82
     - -13.11
     - 3.12
     - 31.74
     - 43.08
   * - 0.025
     - 3
     - 1
     - 16.69
     - -16.06
     - 3.223
     - 30.46
     - 42.85
   * - 0.05
     - 0
     - 3
     - 19.52
     - -12.05
     - 1.513
     - 30.24
     - 41.64
   * - 0.05
     - 1
     - 2
     - 17.49
     - -18.67
     - 1.761
     - 28.07
     - 40.47
   * - 0.05
     - 2
     - 1
     - 17.82
     - -13.07
     - 1.834
     - 28.27
     - 40.14
   * - 0.05
     - 3
     - 1
     - 16.69
     - -16.01
     - 1.87
     - 27.16
     - 40.06
   * - 0.075
     - 0
     - 3
     - 19.54
     - -11.97
     - 1.479
     - 26.55
     - 38.79
   * - 0.075
     - 1
     - 2
     - 17.5
     - -18.59
     - 1.584
     - 24.99
     - 38.04
   * - 0.075
     - 2
     - 1
     - 17.83
     - -13.03
     - 1.617
     - 25.46
     - 37.91
   * - 0.075
     - 3
     - 1
     - 16.7
     - -15.96
     - 1.63
     - 24.48
     - 37.92
   * - 0.1
     - 0
     - 3
     - 19.57
     - -11.89
     - 1.47
     - 23.36
     - 36.58
   * - 0.1
     - 1
     - 2
     - 17.52
     - -18.52
     - 1.527
     - 22.34
     - 36.1
   * - 0.1
     - 2
     - 1
     - 17.83
     - -13
     - 1.543
     - 23.03
     - 36.11
   * - 0.1
     - 3
     - 1
     - 16.7
     - -15.92
     - 1.549
     - 22.16
     - 36.18
   * - 0.15
     - 0
     - 3
     - 19.63
     - -11.73
     - 1.467
     - 17.42
     - 33.21
   * - 0.15
     - 1
     - 2
     - 17.55
     - -18.37
     - 1.488
     - 17.64
     - 33.1
   * - 0.15
     - 2
     - 1
     - 17.84
     - -12.92
     - 1.493
     - 18.75
     - 33.29
   * - 0.15
     - 3
     - 1
     - 16.7
     - -15.83
     - 1.495
     - 18.08
     - 33.44
   * - 0.2
     - 0
     - 3
     - 19.69
     - -11.57
     - 1.467
     - 10.76
     - 30.64
   * - 0.2
     - 1
     - 2
     - 17.58
     - -18.21
     - 1.477
     - 13.09
     - 30.79
   * - 0.2
     - 2
     - 1
     - 17.85
     - -12.84
     - 1.477
     - 14.74
     - 31.1
   * - 0.2
     - 3
     - 1
     - 16.71
     - -15.73
     - 1.477
     - 14.33
     - 31.31
   * - 0.3
     - 0
     - 3
     - 19.81
     - -11.25
     - 1.469
     - -0.4795
     - 26.74
   * - 0.3
     - 1
     - 2
     - 17.64
     - -17.91
     - 1.47
     - 1.383
     - 27.3
   * - 0.3
     - 2
     - 1
     - 17.86
     - -12.69
     - 1.467
     - 5.756
     - 27.78
   * - 0.3
     - 3
     - 1
     - 16.72
     - -15.55
     - 1.466
     - 6.339
     - 28.07
   * - 0.5
     - 0
     - 3
     - 20.07
     - -10.61
     - 1.471
     - 13.4
     - 21.35
   * - 0.5
     - 1
     - 2
     - 17.77
     - -17.29
     - 1.467
     - 6.191
     - 22.51
   * - 0.5
     - 2
     - 1
     - 17.89
     - -12.39
     - 1.464
     - 3.354
     - 23.22
   * - 0.5
     - 3
     - 1
     - 16.73
     - -15.19
     - 1.462
     - 0.2609
     - 23.64
   * - 1
     - 0
     - 3
     - 20.8
     - -9.032
     - 1.472
     - 18.38
     - 14.72
   * - 1
     - 1
     - 2
     - 18.11
     - -15.72
     - 1.468
     - 13.31
     - 15.69
   * - 1
     - 2
     - 1
     - 17.94
     - -11.65
     - 1.464
     - 12.06
     - 16.63
   * - 1
     - 3
     - 1
     - 16.76
     - -14.31
     - 1.462
     - 10.26
     - 17.2

``vdd`` at ``ss_cold``
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - K
     - Pad HR3 (dB)
     - Source HR3 (dB)
   * - 0
     - 0
     - 3
     - 18.98
     - -10.61
     - 4.838
     - 30.49
     - 41.78
   * - 0
     - 1
     - 2
     - 17.39
     - -17.49
     - 7.627
     - 29.16
     - 41.46
   * - 0
     - 2
     - 1
     - 17.77
     - -13.08
     - 9.172
     - 29.28
     - 41.08
   * - 0
     - 3
     - 1
     - 16.66
     - -16.02
     - 10.51
     - 28.01
     - 40.84
   * - 0.2
     - 0
     - 3
     - 19.17
     - -11.03
     - 2.363
     - 30.33
     - 41.61
   * - 0.2
     - 1
     - 2
     - 17.42
     - -17.88
     - 2.78
     - 28.69
     - 41.02
   * - 0.2
     - 2
     - 1
     - 17.79
     - -13.07
     - 2.869
     - 28.95
     - 40.77
   * - 0.2
     - 3
     - 1
     - 16.67
     - -16.01
     - 2.912
     - 27.81
     - 40.66
   * - 0.5
     - 0
     - 3
     - 19.52
     - -12.05
     - 1.513
     - 30.24
     - 41.64
   * - 0.5
     - 1
     - 2
     - 17.49
     - -18.67
     - 1.761
     - 28.07
     - 40.47
   * - 0.5
     - 2
     - 1
     - 17.82
     - -13.07
     - 1.834
     - 28.27
     - 40.14
   * - 0.5
     - 3
     - 1
     - 16.69
     - -16.01
     - 1.87
     - 27.16
     - 40.06
   * - 1
     - 0
     - 3
     - 20.03
     - -15.47
     - 1.323
     - 30.33
     - 42.4
   * - 1
     - 1
     - 2
     - 17.7
     - -20.86
     - 1.583
     - 27.67
     - 40.28
   * - 1
     - 2
     - 1
     - 17.95
     - -13.17
     - 1.652
     - 27.68
     - 39.67
   * - 1
     - 3
     - 1
     - 16.78
     - -16.07
     - 1.674
     - 26.48
     - 39.46
   * - 2
     - 0
     - 2
     - 22.95
     - -10.38
     - 1.263
     - 32.84
     - 43.48
   * - 2
     - 1
     - 1
     - 20.66
     - -10.75
     - 1.541
     - 30.1
     - 41.07
   * - 2
     - 2
     - 1
     - 18.54
     - -14.27
     - 1.609
     - 27.81
     - 40.28
   * - 2
     - 3
     - 1
     - 17.27
     - -16.8
     - 1.628
     - 26.5
     - 39.8

``vss`` at ``ss_cold``
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - K
     - Pad HR3 (dB)
     - Source HR3 (dB)
   * - 0
     - 0
     - 2
     - 22.64
     - -9.433
     - 6.666
     - 32.05
     - 42.78
   * - 0
     - 1
     - 2
     - 17.7
     - -30.61
     - 20.94
     - 27.04
     - 40.2
   * - 0
     - 2
     - 1
     - 18.01
     - -13.4
     - 18.36
     - 27.41
     - 39.68
   * - 0
     - 3
     - 1
     - 16.83
     - -16.14
     - 15.63
     - 26.42
     - 39.57
   * - 0.2
     - 0
     - 2
     - 22.5
     - -8.857
     - 2.26
     - 32.61
     - 42.39
   * - 0.2
     - 1
     - 2
     - 17.63
     - -23.9
     - 2.73
     - 27.58
     - 40.46
   * - 0.2
     - 2
     - 1
     - 17.95
     - -13.4
     - 2.937
     - 27.8
     - 39.93
   * - 0.2
     - 3
     - 1
     - 16.79
     - -16.19
     - 3.111
     - 26.71
     - 39.77
   * - 0.5
     - 0
     - 3
     - 19.52
     - -12.05
     - 1.513
     - 30.24
     - 41.64
   * - 0.5
     - 1
     - 2
     - 17.49
     - -18.67
     - 1.761
     - 28.07
     - 40.47
   * - 0.5
     - 2
     - 1
     - 17.82
     - -13.07
     - 1.834
     - 28.27
     - 40.14
   * - 0.5
     - 3
     - 1
     - 16.69
     - -16.01
     - 1.87
     - 27.16
     - 40.06
   * - 1
     - 0
     - 4
     - 17.38
     - -11.3
     - 1.362
     - 28.41
     - 40.36
   * - 1
     - 1
     - 2
     - 17.13
     - -13.92
     - 1.596
     - 28.13
     - 39.61
   * - 1
     - 2
     - 1
     - 17.48
     - -11.84
     - 1.651
     - 28.41
     - 39.75
   * - 1
     - 3
     - 1
     - 16.42
     - -15.08
     - 1.665
     - 27.42
     - 39.98
   * - 2
     - 0
     - 4
     - 18.45
     - -12.81
     - 1.308
     - 29.51
     - 41.07
   * - 2
     - 1
     - 2
     - 16.14
     - -9.646
     - 1.547
     - 27.32
     - 37.31
   * - 2
     - 2
     - 2
     - 13.92
     - -18.01
     - 1.601
     - 25.26
     - 37.82
   * - 2
     - 3
     - 1
     - 15.23
     - -12.39
     - 1.609
     - 26.55
     - 38.4

``vss_rf`` at ``ff_hot``
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - K
     - Pad HR3 (dB)
     - Source HR3 (dB)
   * - 0
     - 0
     - 5
     - 16.7
     - -17.41
     - 6.63
     - 44.1
     - 53.37
   * - 0
     - 1
     - 5
     - 16.06
     - -12.35
     - 25.25
     - 38.39
     - 47.51
   * - 0
     - 2
     - 6
     - 13.39
     - -16.36
     - 41.19
     - 34.68
     - 46.22
   * - 0
     - 3
     - 6
     - 12.9
     - -13.72
     - 55.05
     - 33.46
     - 45.34
   * - 0.025
     - 0
     - 5
     - 16.72
     - -17.29
     - 1.824
     - 35.6
     - 45.39
   * - 0.025
     - 1
     - 5
     - 16.07
     - -12.31
     - 3.044
     - 33.15
     - 42.71
   * - 0.025
     - 2
     - 6
     - 13.39
     - -16.34
     - 3.34
     - 30.09
     - 42.04
   * - 0.025
     - 3
     - 6
     - 12.9
     - -13.7
     - 3.491
     - 29.3
     - 41.57
   * - 0.05
     - 0
     - 5
     - 16.74
     - -17.17
     - 1.504
     - 30.8
     - 41.18
   * - 0.05
     - 1
     - 5
     - 16.07
     - -12.27
     - 1.795
     - 29.53
     - 39.56
   * - 0.05
     - 2
     - 6
     - 13.39
     - -16.31
     - 1.907
     - 26.79
     - 39.17
   * - 0.05
     - 3
     - 6
     - 12.9
     - -13.68
     - 1.982
     - 26.23
     - 38.9
   * - 0.075
     - 0
     - 5
     - 16.76
     - -17.06
     - 1.468
     - 27.23
     - 38.26
   * - 0.075
     - 1
     - 5
     - 16.07
     - -12.23
     - 1.601
     - 26.65
     - 37.2
   * - 0.075
     - 2
     - 6
     - 13.39
     - -16.29
     - 1.666
     - 24.14
     - 36.97
   * - 0.075
     - 3
     - 6
     - 12.9
     - -13.65
     - 1.714
     - 23.72
     - 36.83
   * - 0.1
     - 0
     - 5
     - 16.78
     - -16.94
     - 1.459
     - 24.23
     - 36.01
   * - 0.1
     - 1
     - 5
     - 16.07
     - -12.2
     - 1.538
     - 24.19
     - 35.3
   * - 0.1
     - 2
     - 6
     - 13.4
     - -16.26
     - 1.585
     - 21.86
     - 35.19
   * - 0.1
     - 3
     - 6
     - 12.89
     - -13.63
     - 1.622
     - 21.55
     - 35.13
   * - 0.15
     - 0
     - 5
     - 16.82
     - -16.71
     - 1.455
     - 18.94
     - 32.59
   * - 0.15
     - 1
     - 5
     - 16.07
     - -12.12
     - 1.495
     - 19.92
     - 32.33
   * - 0.15
     - 2
     - 6
     - 13.4
     - -16.21
     - 1.529
     - 17.91
     - 32.38
   * - 0.15
     - 3
     - 6
     - 12.89
     - -13.59
     - 1.557
     - 17.8
     - 32.43
   * - 0.2
     - 0
     - 5
     - 16.85
     - -16.48
     - 1.455
     - 13.69
     - 29.97
   * - 0.2
     - 1
     - 5
     - 16.08
     - -12.05
     - 1.482
     - 15.98
     - 30.03
   * - 0.2
     - 2
     - 6
     - 13.4
     - -16.16
     - 1.509
     - 14.36
     - 30.19
   * - 0.2
     - 3
     - 6
     - 12.89
     - -13.54
     - 1.535
     - 14.44
     - 30.3
   * - 0.3
     - 0
     - 5
     - 16.93
     - -16.03
     - 1.456
     - -3.744
     - 26.01
   * - 0.3
     - 1
     - 5
     - 16.08
     - -11.89
     - 1.472
     - 7.401
     - 26.5
   * - 0.3
     - 2
     - 6
     - 13.41
     - -16.05
     - 1.496
     - 7.166
     - 26.83
   * - 0.3
     - 3
     - 6
     - 12.88
     - -13.45
     - 1.52
     - 7.83
     - 27.04
   * - 0.5
     - 0
     - 5
     - 17.1
     - -15.15
     - 1.458
     - 9.964
     - 20.49
   * - 0.5
     - 1
     - 6
     - 14.18
     - -23.97
     - 1.468
     - 0.4704
     - 21.52
   * - 0.5
     - 2
     - 6
     - 13.42
     - -15.84
     - 1.49
     - -4.316
     - 22.17
   * - 0.5
     - 3
     - 6
     - 12.86
     - -13.26
     - 1.513
     - -6.392
     - 22.49
   * - 1
     - 0
     - 5
     - 17.54
     - -13.08
     - 1.46
     - 16.04
     - 13.6
   * - 1
     - 1
     - 6
     - 14.36
     - -23.61
     - 1.467
     - 10.42
     - 14.44
   * - 1
     - 2
     - 6
     - 13.45
     - -15.25
     - 1.488
     - 8.394
     - 15.31
   * - 1
     - 3
     - 6
     - 12.82
     - -12.79
     - 1.51
     - 7.16
     - 15.75

``vdd`` at ``ff_hot``
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - K
     - Pad HR3 (dB)
     - Source HR3 (dB)
   * - 0
     - 0
     - 5
     - 16.24
     - -16.05
     - 5.886
     - 30.95
     - 41.36
   * - 0
     - 1
     - 5
     - 15.95
     - -12.65
     - 10.47
     - 31.02
     - 41
   * - 0
     - 2
     - 6
     - 13.35
     - -16.96
     - 13.61
     - 28.32
     - 40.62
   * - 0
     - 3
     - 6
     - 12.86
     - -14.02
     - 16.97
     - 27.46
     - 40.08
   * - 0.2
     - 0
     - 5
     - 16.39
     - -16.37
     - 2.372
     - 30.78
     - 41.15
   * - 0.2
     - 1
     - 5
     - 15.98
     - -12.5
     - 2.825
     - 30.31
     - 40.3
   * - 0.2
     - 2
     - 6
     - 13.36
     - -16.71
     - 2.951
     - 27.8
     - 40.13
   * - 0.2
     - 3
     - 6
     - 12.87
     - -13.89
     - 3.043
     - 27.21
     - 39.85
   * - 0.5
     - 0
     - 5
     - 16.74
     - -17.17
     - 1.504
     - 30.8
     - 41.18
   * - 0.5
     - 1
     - 5
     - 16.07
     - -12.27
     - 1.795
     - 29.53
     - 39.56
   * - 0.5
     - 2
     - 6
     - 13.39
     - -16.31
     - 1.907
     - 26.79
     - 39.17
   * - 0.5
     - 3
     - 6
     - 12.9
     - -13.68
     - 1.982
     - 26.23
     - 38.9
   * - 1
     - 0
     - 5
     - 17.55
     - -20.42
     - 1.328
     - 31.33
     - 42.15
   * - 1
     - 1
     - 5
     - 16.37
     - -11.92
     - 1.634
     - 29.19
     - 39.37
   * - 1
     - 2
     - 6
     - 13.55
     - -15.57
     - 1.744
     - 26.11
     - 38.59
   * - 1
     - 3
     - 6
     - 13.01
     - -13.28
     - 1.801
     - 25.39
     - 38.14
   * - 2
     - 0
     - 4
     - 20.15
     - -12.49
     - 1.274
     - 33.62
     - 43.65
   * - 2
     - 1
     - 5
     - 17.52
     - -12.33
     - 1.6
     - 29.98
     - 40.89
   * - 2
     - 2
     - 5
     - 16.5
     - -9.195
     - 1.708
     - 28.48
     - 39.31
   * - 2
     - 3
     - 6
     - 13.67
     - -12.39
     - 1.759
     - 25.64
     - 38.64

``vss`` at ``ff_hot``
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - K
     - Pad HR3 (dB)
     - Source HR3 (dB)
   * - 0
     - 0
     - 4
     - 19.18
     - -10.38
     - 7.427
     - 31.09
     - 41.1
   * - 0
     - 1
     - 5
     - 16.27
     - -11.31
     - 21.94
     - 28.03
     - 38.64
   * - 0
     - 2
     - 6
     - 13.5
     - -14.58
     - 22.57
     - 25.51
     - 38.15
   * - 0
     - 3
     - 6
     - 12.98
     - -12.88
     - 19.01
     - 25.13
     - 37.97
   * - 0.2
     - 0
     - 5
     - 16.72
     - -39.02
     - 2.218
     - 29.85
     - 41.5
   * - 0.2
     - 1
     - 5
     - 16.2
     - -11.87
     - 2.77
     - 28.84
     - 39.25
   * - 0.2
     - 2
     - 6
     - 13.47
     - -15.24
     - 3.072
     - 26.12
     - 38.67
   * - 0.2
     - 3
     - 6
     - 12.96
     - -13.19
     - 3.33
     - 25.59
     - 38.37
   * - 0.5
     - 0
     - 5
     - 16.74
     - -17.17
     - 1.504
     - 30.8
     - 41.18
   * - 0.5
     - 1
     - 5
     - 16.07
     - -12.27
     - 1.795
     - 29.53
     - 39.56
   * - 0.5
     - 2
     - 6
     - 13.39
     - -16.31
     - 1.907
     - 26.79
     - 39.17
   * - 0.5
     - 3
     - 6
     - 12.9
     - -13.68
     - 1.982
     - 26.23
     - 38.9
   * - 1
     - 0
     - 6
     - 14.92
     - -15.7
     - 1.362
     - 29.59
     - 39.97
   * - 1
     - 1
     - 6
     - 13.64
     - -28.37
     - 1.637
     - 27.76
     - 39.05
   * - 1
     - 2
     - 6
     - 13.11
     - -17.88
     - 1.725
     - 27.02
     - 39.05
   * - 1
     - 3
     - 6
     - 12.68
     - -14.41
     - 1.77
     - 26.56
     - 39.03
   * - 2
     - 0
     - 6
     - 15.87
     - -8.668
     - 1.243
     - 30.7
     - 40.12
   * - 2
     - 1
     - 6
     - 11.9
     - -13.87
     - 1.592
     - 26.21
     - 36.18
   * - 2
     - 2
     - 6
     - 11.63
     - -16.01
     - 1.676
     - 25.77
     - 37.03
   * - 2
     - 3
     - 6
     - 11.59
     - -14.56
     - 1.713
     - 25.73
     - 37.72

This page is generated by benches/package_table.py from the runs of 2026-12-24 at commit 9230249, which ran ``signoff sim benches/package.toml package --samples 0 -j 1 --corner CORNER`` for the three corners side by side in 19 minutes.
