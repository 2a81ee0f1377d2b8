Package sweep
=============

The macro returns its input loop through two ground pins of its own. The cp bank, on the source side of the loop, returns through ``vss_in``, while the gate bank, the core's substrate and the ESD diodes of both rf pads return through ``vss_rf``. The stage and the other blocks return through ``vss``.

The testbenches of the package place a bond wire between every board node and its pad, with the inductances of the table below. In this reference package ``rf_in`` and ``vss`` have two wires each, and both input returns are down-bonds to the exposed pad. The board coil for the package is placed between the board nodes ``rf_in`` and ``lg``, and the mixer input is a 0.5 pF load from ``rf_out`` to the ``vss`` pad.

.. list-table::
   :header-rows: 1

   * - Pin
     - Bond wire (nH)
     - Connects
   * - ``rf_in``
     - 0.5
     - input, board side of the coil
   * - ``lg``
     - 1
     - gate side of the input loop, far end of the board coil
   * - ``vdd``
     - 1
     - supply
   * - ``vss``
     - 0.5
     - stage, bias, decoupling, follower, detector, comparator and decoder, and the mixer load
   * - ``vss_rf``
     - 0.2
     - gate bank, the core's substrate and the ESD diodes of both rf pads
   * - ``vss_in``
     - 0.2
     - cp bank
   * - ``iref``, ``band0``, ``band1``, ``fine_code0`` to ``fine_code2``
     - 1
     - reference current and static logic

The sweep takes the bond inductance of each of the six pins in turn over the values below, with every other pin at the reference package. At every point and band the fine code is searched again by the gain from the 50 ohm source at the band target, at 27 C and 1.2 V, as a part is trimmed in its package. The figures are then read at the corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Values (nH)
   * - ``rf_in``
     - 0.25, 0.5, 0.75, 1
   * - ``lg``
     - 0.5, 1, 1.5, 2
   * - ``vdd``
     - 0.5, 1, 1.5, 2
   * - ``vss``
     - 0.25, 0.5, 1, 1.5, 2
   * - ``vss_rf``
     - 0, 0.1, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.75, 1
   * - ``vss_in``
     - 0, 0.1, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.75, 1

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Code
     - the searched fine code
   * - Gain
     - pin-frame gain v(rf_out)/v(rf_in) at the band target, with ``rf_in`` on the board side of its bond
   * - S11
     - input reflection at the ``rf_in`` pin at the band target, from the 50 ohm source
   * - HR3
     - pin-frame gain at the band target over the same at three times the target
   * - K
     - Rollett K, least over 10 MHz to 20 GHz and the eight fine codes, with 50 ohm ports, port 1 at the ``rf_in`` pin in place of the source and port 2 across the mixer input (``rf_out`` to the ``vss`` pad), held at the output's dc level
   * - Delta
     - magnitude of the S-parameter determinant, greatest over the same sweep

Greatest inductance
-------------------

For each pin and corner the table gives the greatest inductance of the sweep at which HR3 stays at 25 dB or more and K above 1 at every band, as they do at every smaller value of the sweep. The first miss is the next value, with the bands that miss there. A greatest value of none means that the least value of the sweep misses already, and a first miss of none that every value holds.

.. list-table::
   :header-rows: 1

   * - Pin
     - Corner
     - Greatest (nH)
     - First miss
   * - ``rf_in``
     - ``tt``
     - 1
     - none
   * - ``rf_in``
     - ``ss_cold``
     - 1
     - none
   * - ``rf_in``
     - ``ff_hot``
     - 1
     - none
   * - ``lg``
     - ``tt``
     - 2
     - none
   * - ``lg``
     - ``ss_cold``
     - 2
     - none
   * - ``lg``
     - ``ff_hot``
     - 2
     - none
   * - ``vdd``
     - ``tt``
     - 2
     - none
   * - ``vdd``
     - ``ss_cold``
     - 2
     - none
   * - ``vdd``
     - ``ff_hot``
     - 2
     - none
   * - ``vss``
     - ``tt``
     - 1.5
     - 2 nH, band 0
   * - ``vss``
     - ``ss_cold``
     - 1
     - 1.5 nH, band 0
   * - ``vss``
     - ``ff_hot``
     - 1
     - 1.5 nH, band 3
   * - ``vss_rf``
     - ``tt``
     - 1
     - none
   * - ``vss_rf``
     - ``ss_cold``
     - 1
     - none
   * - ``vss_rf``
     - ``ff_hot``
     - 1
     - none
   * - ``vss_in``
     - ``tt``
     - 1
     - none
   * - ``vss_in``
     - ``ss_cold``
     - 1
     - none
   * - ``vss_in``
     - ``ff_hot``
     - none
     - 0 nH, band 1

The reference package holds HR3 and K at every band and corner of the run.

Summary
-------

Each cell holds the worst of the four bands, which is the least K over all 32 codes, the greatest S11, the least HR3 and the least gain.

Corner ``tt``
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Inductance (nH)
     - K
     - S11 (dB)
     - HR3 (dB)
     - Gain (dB)
   * - ``rf_in``
     - 0.25
     - 3.309
     - -10.02
     - 25.03
     - 15
   * - ``rf_in``
     - 0.5
     - 3.289
     - -11.56
     - 38.25
     - 16.28
   * - ``rf_in``
     - 0.75
     - 3.267
     - -10.68
     - 37.05
     - 16.28
   * - ``rf_in``
     - 1
     - 3.243
     - -7.698
     - 36.35
     - 16.28
   * - ``lg``
     - 0.5
     - 3.27
     - -10.9
     - 37.47
     - 15.29
   * - ``lg``
     - 1
     - 3.289
     - -11.56
     - 38.25
     - 16.28
   * - ``lg``
     - 1.5
     - 3.307
     - -13.35
     - 37.23
     - 15.13
   * - ``lg``
     - 2
     - 3.325
     - -9.912
     - 38.06
     - 16.1
   * - ``vdd``
     - 0.5
     - 2.934
     - -11.46
     - 38.47
     - 16.19
   * - ``vdd``
     - 1
     - 3.289
     - -11.56
     - 38.25
     - 16.28
   * - ``vdd``
     - 1.5
     - 4.072
     - -11.87
     - 36.02
     - 16.44
   * - ``vdd``
     - 2
     - 6.014
     - -11.81
     - 34.97
     - 16.69
   * - ``vss``
     - 0.25
     - 8.449
     - -10.89
     - 33.39
     - 16.35
   * - ``vss``
     - 0.5
     - 3.289
     - -11.56
     - 38.25
     - 16.28
   * - ``vss``
     - 1
     - 1.516
     - -11.52
     - 37.24
     - 15.94
   * - ``vss``
     - 1.5
     - 1.012
     - -11.58
     - 33.26
     - 14.27
   * - ``vss``
     - 2
     - 0.7385
     - -10.25
     - 28.22
     - 13.1
   * - ``vss_rf``
     - 0
     - 3.274
     - -14.99
     - 36.4
     - 14.63
   * - ``vss_rf``
     - 0.1
     - 3.282
     - -10.87
     - 38.1
     - 16.52
   * - ``vss_rf``
     - 0.2
     - 3.289
     - -11.56
     - 38.25
     - 16.28
   * - ``vss_rf``
     - 0.25
     - 3.293
     - -11.94
     - 38.34
     - 16.16
   * - ``vss_rf``
     - 0.3
     - 3.297
     - -12.34
     - 37.93
     - 16.04
   * - ``vss_rf``
     - 0.35
     - 3.301
     - -12.77
     - 37.42
     - 15.92
   * - ``vss_rf``
     - 0.4
     - 3.305
     - -13.22
     - 36.93
     - 15.81
   * - ``vss_rf``
     - 0.5
     - 3.312
     - -14.21
     - 35.95
     - 15.57
   * - ``vss_rf``
     - 0.75
     - 3.333
     - -13.83
     - 33.58
     - 15
   * - ``vss_rf``
     - 1
     - 3.355
     - -10.49
     - 33.36
     - 15.36
   * - ``vss_in``
     - 0
     - 3.252
     - -10.36
     - 26.06
     - 16.24
   * - ``vss_in``
     - 0.1
     - 3.27
     - -11.04
     - 34.84
     - 16.28
   * - ``vss_in``
     - 0.2
     - 3.289
     - -11.56
     - 38.25
     - 16.28
   * - ``vss_in``
     - 0.25
     - 3.299
     - -11.83
     - 38.59
     - 16.28
   * - ``vss_in``
     - 0.3
     - 3.31
     - -12.1
     - 38.36
     - 16.28
   * - ``vss_in``
     - 0.35
     - 3.321
     - -12.35
     - 38.21
     - 16.28
   * - ``vss_in``
     - 0.4
     - 3.332
     - -12.02
     - 38.1
     - 16.28
   * - ``vss_in``
     - 0.5
     - 3.356
     - -10.67
     - 37.95
     - 16.28
   * - ``vss_in``
     - 0.75
     - 3.427
     - -7.55
     - 37.76
     - 16.28
   * - ``vss_in``
     - 1
     - 3.52
     - -6.587
     - 37.67
     - 16.28

Corner ``ss_cold``
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Inductance (nH)
     - K
     - S11 (dB)
     - HR3 (dB)
     - Gain (dB)
   * - ``rf_in``
     - 0.25
     - 3.136
     - -11.65
     - 27.9
     - 17.17
   * - ``rf_in``
     - 0.5
     - 3.121
     - -11.32
     - 36.83
     - 17.17
   * - ``rf_in``
     - 0.75
     - 3.104
     - -8.095
     - 36.44
     - 17.17
   * - ``rf_in``
     - 1
     - 3.087
     - -5.883
     - 36.04
     - 17.17
   * - ``lg``
     - 0.5
     - 3.108
     - -8.968
     - 36.99
     - 16.3
   * - ``lg``
     - 1
     - 3.121
     - -11.32
     - 36.83
     - 17.17
   * - ``lg``
     - 1.5
     - 3.133
     - -10.38
     - 36.83
     - 17.13
   * - ``lg``
     - 2
     - 3.146
     - -10.53
     - 37.55
     - 16.96
   * - ``vdd``
     - 0.5
     - 2.714
     - -9.532
     - 37.61
     - 17.08
   * - ``vdd``
     - 1
     - 3.121
     - -11.32
     - 36.83
     - 17.17
   * - ``vdd``
     - 1.5
     - 3.966
     - -12.76
     - 35.95
     - 17.31
   * - ``vdd``
     - 2
     - 5.919
     - -10.05
     - 35.16
     - 17.53
   * - ``vss``
     - 0.25
     - 8.063
     - -9.171
     - 33.96
     - 17.25
   * - ``vss``
     - 0.5
     - 3.121
     - -11.32
     - 36.83
     - 17.17
   * - ``vss``
     - 1
     - 1.435
     - -7.544
     - 38.07
     - 16.92
   * - ``vss``
     - 1.5
     - 0.994
     - -10.18
     - 37.98
     - 16.55
   * - ``vss``
     - 2
     - 0.7601
     - -9.069
     - 35.87
     - 14.81
   * - ``vss_rf``
     - 0
     - 3.108
     - -11.26
     - 37
     - 17.63
   * - ``vss_rf``
     - 0.1
     - 3.114
     - -11.3
     - 36.91
     - 17.4
   * - ``vss_rf``
     - 0.2
     - 3.121
     - -11.32
     - 36.83
     - 17.17
   * - ``vss_rf``
     - 0.25
     - 3.125
     - -11.31
     - 36.8
     - 17.05
   * - ``vss_rf``
     - 0.3
     - 3.128
     - -11.3
     - 36.76
     - 16.93
   * - ``vss_rf``
     - 0.35
     - 3.131
     - -9.828
     - 36.63
     - 16.82
   * - ``vss_rf``
     - 0.4
     - 3.134
     - -10.1
     - 36.28
     - 16.71
   * - ``vss_rf``
     - 0.5
     - 3.141
     - -10.67
     - 35.58
     - 16.48
   * - ``vss_rf``
     - 0.75
     - 3.159
     - -10.79
     - 35.66
     - 17.17
   * - ``vss_rf``
     - 1
     - 3.177
     - -8.544
     - 33.95
     - 17.5
   * - ``vss_in``
     - 0
     - 3.084
     - -11.94
     - 31.14
     - 17.17
   * - ``vss_in``
     - 0.1
     - 3.102
     - -12.47
     - 35.09
     - 17.17
   * - ``vss_in``
     - 0.2
     - 3.121
     - -11.32
     - 36.83
     - 17.17
   * - ``vss_in``
     - 0.25
     - 3.132
     - -10.74
     - 37.38
     - 17.17
   * - ``vss_in``
     - 0.3
     - 3.142
     - -10.18
     - 37.31
     - 17.17
   * - ``vss_in``
     - 0.35
     - 3.154
     - -9.287
     - 37.2
     - 17.17
   * - ``vss_in``
     - 0.4
     - 3.166
     - -9.082
     - 37.13
     - 17.17
   * - ``vss_in``
     - 0.5
     - 3.191
     - -8.044
     - 37.02
     - 17.16
   * - ``vss_in``
     - 0.75
     - 3.268
     - -5.79
     - 38.41
     - 18.38
   * - ``vss_in``
     - 1
     - 3.369
     - -4.864
     - 38.78
     - 19.55

Corner ``ff_hot``
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Inductance (nH)
     - K
     - S11 (dB)
     - HR3 (dB)
     - Gain (dB)
   * - ``rf_in``
     - 0.25
     - 3.758
     - -11.47
     - 28.35
     - 13.4
   * - ``rf_in``
     - 0.5
     - 3.734
     - -13.8
     - 34.11
     - 13.4
   * - ``rf_in``
     - 0.75
     - 3.707
     - -13.19
     - 35.95
     - 13.4
   * - ``rf_in``
     - 1
     - 3.679
     - -10.41
     - 36.86
     - 15.57
   * - ``lg``
     - 0.5
     - 3.704
     - -9.63
     - 35.31
     - 14.5
   * - ``lg``
     - 1
     - 3.734
     - -13.8
     - 34.11
     - 13.4
   * - ``lg``
     - 1.5
     - 3.765
     - -11.4
     - 35.37
     - 14.39
   * - ``lg``
     - 2
     - 3.794
     - -10.96
     - 34.23
     - 13.34
   * - ``vdd``
     - 0.5
     - 3.394
     - -14.17
     - 38.05
     - 13.3
   * - ``vdd``
     - 1
     - 3.734
     - -13.8
     - 34.11
     - 13.4
   * - ``vdd``
     - 1.5
     - 4.565
     - -11.28
     - 31.35
     - 13.57
   * - ``vdd``
     - 2
     - 6.82
     - -11.29
     - 30.59
     - 13.86
   * - ``vss``
     - 0.25
     - 8.813
     - -11.1
     - 29.21
     - 13.45
   * - ``vss``
     - 0.5
     - 3.734
     - -13.8
     - 34.11
     - 13.4
   * - ``vss``
     - 1
     - 1.654
     - -14.52
     - 27.3
     - 13.2
   * - ``vss``
     - 1.5
     - 1.049
     - -11.58
     - 23.66
     - 12.88
   * - ``vss``
     - 2
     - 0.7273
     - -14.31
     - 21.51
     - 12.39
   * - ``vss_rf``
     - 0
     - 3.711
     - -12.35
     - 35.16
     - 13.84
   * - ``vss_rf``
     - 0.1
     - 3.722
     - -13.08
     - 34.69
     - 13.62
   * - ``vss_rf``
     - 0.2
     - 3.734
     - -13.8
     - 34.11
     - 13.4
   * - ``vss_rf``
     - 0.25
     - 3.74
     - -11.71
     - 33.78
     - 13.29
   * - ``vss_rf``
     - 0.3
     - 3.746
     - -12.07
     - 33.42
     - 13.18
   * - ``vss_rf``
     - 0.35
     - 3.752
     - -12.44
     - 33.04
     - 13.07
   * - ``vss_rf``
     - 0.4
     - 3.758
     - -10.22
     - 32.64
     - 12.96
   * - ``vss_rf``
     - 0.5
     - 3.77
     - -9.422
     - 34.07
     - 14.83
   * - ``vss_rf``
     - 0.75
     - 3.801
     - -11.08
     - 31.56
     - 14.23
   * - ``vss_rf``
     - 1
     - 3.832
     - -13.02
     - 28.94
     - 13.64
   * - ``vss_in``
     - 0
     - 3.698
     - -11.93
     - 16.96
     - 13.4
   * - ``vss_in``
     - 0.1
     - 3.715
     - -12.79
     - 23.02
     - 13.4
   * - ``vss_in``
     - 0.2
     - 3.734
     - -13.8
     - 34.11
     - 13.4
   * - ``vss_in``
     - 0.25
     - 3.743
     - -11.68
     - 35.61
     - 13.4
   * - ``vss_in``
     - 0.3
     - 3.754
     - -12.01
     - 36.18
     - 13.4
   * - ``vss_in``
     - 0.35
     - 3.764
     - -12.35
     - 36.42
     - 13.4
   * - ``vss_in``
     - 0.4
     - 3.775
     - -12.71
     - 36.52
     - 13.4
   * - ``vss_in``
     - 0.5
     - 3.799
     - -10.72
     - 36.59
     - 13.4
   * - ``vss_in``
     - 0.75
     - 3.865
     - -10.85
     - 38.47
     - 15.57
   * - ``vss_in``
     - 1
     - 3.946
     - -8.117
     - 38.39
     - 15.57

Bands
-----

``rf_in`` at ``tt``
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - HR3 (dB)
     - K
     - Delta
   * - 0.25
     - 0
     - 4
     - 19.06
     - -19.27
     - 42.53
     - 3.309
     - 0.8551
   * - 0.25
     - 1
     - 4
     - 16.24
     - -33.42
     - 25.03
     - 11.21
     - 0.8539
   * - 0.25
     - 2
     - 4
     - 15
     - -21.44
     - 27.22
     - 17.83
     - 0.8547
   * - 0.25
     - 3
     - 3
     - 16.28
     - -10.02
     - 29.04
     - 13.17
     - 0.8542
   * - 0.5
     - 0
     - 4
     - 19.07
     - -15.09
     - 38.25
     - 3.289
     - 0.8706
   * - 0.5
     - 1
     - 3
     - 18.61
     - -11.56
     - 38.35
     - 11.17
     - 0.87
   * - 0.5
     - 2
     - 3
     - 17.14
     - -12.27
     - 38.62
     - 17.55
     - 0.8706
   * - 0.5
     - 3
     - 3
     - 16.28
     - -11.96
     - 38.95
     - 13.02
     - 0.8707
   * - 0.75
     - 0
     - 4
     - 19.07
     - -10.68
     - 37.83
     - 3.267
     - 0.8783
   * - 0.75
     - 1
     - 3
     - 18.62
     - -12.84
     - 37.7
     - 11.13
     - 0.878
   * - 0.75
     - 2
     - 3
     - 17.14
     - -14.74
     - 37.17
     - 17.31
     - 0.8786
   * - 0.75
     - 3
     - 3
     - 16.28
     - -14.8
     - 37.05
     - 12.89
     - 0.879
   * - 1
     - 0
     - 3
     - 22
     - -7.698
     - 40.17
     - 3.243
     - 0.8822
   * - 1
     - 1
     - 3
     - 18.62
     - -13.1
     - 37.49
     - 11.07
     - 0.8821
   * - 1
     - 2
     - 3
     - 17.14
     - -16.89
     - 36.71
     - 17.09
     - 0.8827
   * - 1
     - 3
     - 3
     - 16.28
     - -18.7
     - 36.35
     - 12.78
     - 0.8832

``lg`` at ``tt``
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - HR3 (dB)
     - K
     - Delta
   * - 0.5
     - 0
     - 4
     - 20.68
     - -10.9
     - 39.61
     - 3.27
     - 0.8706
   * - 0.5
     - 1
     - 4
     - 17.52
     - -16.14
     - 37.47
     - 11.11
     - 0.87
   * - 0.5
     - 2
     - 4
     - 16.16
     - -16.76
     - 37.83
     - 17.53
     - 0.8706
   * - 0.5
     - 3
     - 4
     - 15.29
     - -16.12
     - 38.03
     - 13.01
     - 0.8707
   * - 1
     - 0
     - 4
     - 19.07
     - -15.09
     - 38.25
     - 3.289
     - 0.8706
   * - 1
     - 1
     - 3
     - 18.61
     - -11.56
     - 38.35
     - 11.17
     - 0.87
   * - 1
     - 2
     - 3
     - 17.14
     - -12.27
     - 38.62
     - 17.55
     - 0.8706
   * - 1
     - 3
     - 3
     - 16.28
     - -11.96
     - 38.95
     - 13.02
     - 0.8707
   * - 1.5
     - 0
     - 3
     - 20.28
     - -13.35
     - 39.24
     - 3.307
     - 0.8706
   * - 1.5
     - 1
     - 3
     - 17.25
     - -23.63
     - 37.23
     - 11.23
     - 0.87
   * - 1.5
     - 2
     - 3
     - 15.91
     - -27.01
     - 37.65
     - 17.57
     - 0.8706
   * - 1.5
     - 3
     - 3
     - 15.13
     - -22.02
     - 37.99
     - 13.03
     - 0.8707
   * - 2
     - 0
     - 2
     - 21.63
     - -9.912
     - 40.39
     - 3.325
     - 0.8706
   * - 2
     - 1
     - 2
     - 18.29
     - -15.41
     - 38.06
     - 11.28
     - 0.87
   * - 2
     - 2
     - 2
     - 16.9
     - -16.46
     - 38.43
     - 17.6
     - 0.8706
   * - 2
     - 3
     - 2
     - 16.1
     - -15.56
     - 38.88
     - 13.04
     - 0.8707

``vdd`` at ``tt``
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - HR3 (dB)
     - K
     - Delta
   * - 0.5
     - 0
     - 4
     - 18.54
     - -12.44
     - 38.47
     - 2.934
     - 0.8678
   * - 0.5
     - 1
     - 3
     - 18.4
     - -11.46
     - 39.28
     - 8.422
     - 0.8675
   * - 0.5
     - 2
     - 3
     - 17.02
     - -12.32
     - 40.29
     - 10.34
     - 0.8682
   * - 0.5
     - 3
     - 3
     - 16.19
     - -12.07
     - 42.29
     - 8.603
     - 0.8684
   * - 1
     - 0
     - 4
     - 19.07
     - -15.09
     - 38.25
     - 3.289
     - 0.8706
   * - 1
     - 1
     - 3
     - 18.61
     - -11.56
     - 38.35
     - 11.17
     - 0.87
   * - 1
     - 2
     - 3
     - 17.14
     - -12.27
     - 38.62
     - 17.55
     - 0.8706
   * - 1
     - 3
     - 3
     - 16.28
     - -11.96
     - 38.95
     - 13.02
     - 0.8707
   * - 1.5
     - 0
     - 4
     - 19.5
     - -17.14
     - 38.32
     - 4.072
     - 0.8711
   * - 1.5
     - 1
     - 3
     - 18.95
     - -11.9
     - 37.88
     - 17.8
     - 0.8705
   * - 1.5
     - 2
     - 3
     - 17.35
     - -12.27
     - 37.09
     - 14.46
     - 0.8711
   * - 1.5
     - 3
     - 3
     - 16.44
     - -11.87
     - 36.02
     - 11.63
     - 0.8711
   * - 2
     - 0
     - 3
     - 22.55
     - -12.12
     - 40.69
     - 6.014
     - 0.8713
   * - 2
     - 1
     - 3
     - 19.38
     - -12.69
     - 37.84
     - 13.15
     - 0.8707
   * - 2
     - 2
     - 3
     - 17.68
     - -12.4
     - 36.52
     - 13.24
     - 0.8713
   * - 2
     - 3
     - 3
     - 16.69
     - -11.81
     - 34.97
     - 11.12
     - 0.8713

``vss`` at ``tt``
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - HR3 (dB)
     - K
     - Delta
   * - 0.25
     - 0
     - 3
     - 21.81
     - -10.89
     - 40.12
     - 8.449
     - 0.8641
   * - 0.25
     - 1
     - 3
     - 18.74
     - -11.93
     - 36.65
     - 13.13
     - 0.8633
   * - 0.25
     - 2
     - 3
     - 17.23
     - -12.16
     - 34.84
     - 12.95
     - 0.8633
   * - 0.25
     - 3
     - 3
     - 16.35
     - -11.8
     - 33.39
     - 10.64
     - 0.8626
   * - 0.5
     - 0
     - 4
     - 19.07
     - -15.09
     - 38.25
     - 3.289
     - 0.8706
   * - 0.5
     - 1
     - 3
     - 18.61
     - -11.56
     - 38.35
     - 11.17
     - 0.87
   * - 0.5
     - 2
     - 3
     - 17.14
     - -12.27
     - 38.62
     - 17.55
     - 0.8706
   * - 0.5
     - 3
     - 3
     - 16.28
     - -11.96
     - 38.95
     - 13.02
     - 0.8707
   * - 1
     - 0
     - 5
     - 17.26
     - -11.52
     - 37.24
     - 1.516
     - 0.8722
   * - 1
     - 1
     - 4
     - 15.94
     - -19.03
     - 38.19
     - 4.058
     - 0.8716
   * - 1
     - 2
     - 3
     - 16.86
     - -11.8
     - 41.52
     - 8.35
     - 0.8723
   * - 1
     - 3
     - 3
     - 16.06
     - -11.97
     - 37.94
     - 10.91
     - 0.8724
   * - 1.5
     - 0
     - 5
     - 17.92
     - -12.97
     - 37.9
     - 1.012
     - 0.8725
   * - 1.5
     - 1
     - 4
     - 15.49
     - -15.36
     - 37.93
     - 2.63
     - 0.8718
   * - 1.5
     - 2
     - 4
     - 14.27
     - -26.95
     - 35.84
     - 5.018
     - 0.8725
   * - 1.5
     - 3
     - 3
     - 15.71
     - -11.58
     - 33.26
     - 8.312
     - 0.8727
   * - 2
     - 0
     - 5
     - 18.57
     - -10.25
     - 38.41
     - 0.7385
     - 0.8726
   * - 2
     - 1
     - 4
     - 14.89
     - -12.83
     - 36.84
     - 2.01
     - 0.8718
   * - 2
     - 2
     - 4
     - 13.62
     - -22.72
     - 33.07
     - 3.691
     - 0.8726
   * - 2
     - 3
     - 4
     - 13.1
     - -41.25
     - 28.22
     - 5.917
     - 0.8727

``vss_rf`` at ``tt``
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - HR3 (dB)
     - K
     - Delta
   * - 0
     - 0
     - 4
     - 19.3
     - -14.99
     - 37.99
     - 3.274
     - 0.8691
   * - 0
     - 1
     - 4
     - 16.59
     - -26.69
     - 36.4
     - 11.13
     - 0.8688
   * - 0
     - 2
     - 4
     - 15.41
     - -30.11
     - 37.83
     - 16.22
     - 0.8713
   * - 0
     - 3
     - 4
     - 14.63
     - -22.81
     - 39.27
     - 12.28
     - 0.8742
   * - 0.1
     - 0
     - 4
     - 19.18
     - -15.08
     - 38.1
     - 3.282
     - 0.8756
   * - 0.1
     - 1
     - 3
     - 18.82
     - -10.87
     - 38.35
     - 11.15
     - 0.8753
   * - 0.1
     - 2
     - 3
     - 17.37
     - -11.35
     - 39.07
     - 16.37
     - 0.8759
   * - 0.1
     - 3
     - 3
     - 16.52
     - -11.01
     - 40
     - 12.65
     - 0.8765
   * - 0.2
     - 0
     - 4
     - 19.07
     - -15.09
     - 38.25
     - 3.289
     - 0.8706
   * - 0.2
     - 1
     - 3
     - 18.61
     - -11.56
     - 38.35
     - 11.17
     - 0.87
   * - 0.2
     - 2
     - 3
     - 17.14
     - -12.27
     - 38.62
     - 17.55
     - 0.8706
   * - 0.2
     - 3
     - 3
     - 16.28
     - -11.96
     - 38.95
     - 13.02
     - 0.8707
   * - 0.25
     - 0
     - 4
     - 19.01
     - -15.07
     - 38.34
     - 3.293
     - 0.8686
   * - 0.25
     - 1
     - 3
     - 18.51
     - -11.94
     - 38.36
     - 11.18
     - 0.868
   * - 0.25
     - 2
     - 3
     - 17.02
     - -12.78
     - 38.39
     - 18.12
     - 0.8686
   * - 0.25
     - 3
     - 3
     - 16.16
     - -12.48
     - 38.43
     - 13.35
     - 0.8685
   * - 0.3
     - 0
     - 4
     - 18.95
     - -15.02
     - 38.46
     - 3.297
     - 0.867
   * - 0.3
     - 1
     - 3
     - 18.41
     - -12.34
     - 38.37
     - 11.19
     - 0.8663
   * - 0.3
     - 2
     - 3
     - 16.91
     - -13.32
     - 38.16
     - 18.89
     - 0.867
   * - 0.3
     - 3
     - 3
     - 16.04
     - -13.04
     - 37.93
     - 12.72
     - 0.8668
   * - 0.35
     - 0
     - 4
     - 18.89
     - -14.96
     - 38.59
     - 3.301
     - 0.8657
   * - 0.35
     - 1
     - 3
     - 18.31
     - -12.77
     - 38.39
     - 11.2
     - 0.8649
   * - 0.35
     - 2
     - 3
     - 16.8
     - -13.91
     - 37.92
     - 18.31
     - 0.8656
   * - 0.35
     - 3
     - 3
     - 15.92
     - -13.64
     - 37.42
     - 11.88
     - 0.8653
   * - 0.4
     - 0
     - 4
     - 18.83
     - -14.87
     - 38.75
     - 3.305
     - 0.8646
   * - 0.4
     - 1
     - 3
     - 18.21
     - -13.22
     - 38.41
     - 11.21
     - 0.8638
   * - 0.4
     - 2
     - 3
     - 16.68
     - -14.56
     - 37.68
     - 17.61
     - 0.8645
   * - 0.4
     - 3
     - 3
     - 15.81
     - -14.29
     - 36.93
     - 11.23
     - 0.8641
   * - 0.5
     - 0
     - 4
     - 18.71
     - -14.65
     - 39.16
     - 3.312
     - 0.8629
   * - 0.5
     - 1
     - 3
     - 18.01
     - -14.21
     - 38.48
     - 11.23
     - 0.862
   * - 0.5
     - 2
     - 3
     - 16.46
     - -16.03
     - 37.19
     - 16.37
     - 0.8627
   * - 0.5
     - 3
     - 3
     - 15.57
     - -15.76
     - 35.95
     - 10.26
     - 0.8622
   * - 0.75
     - 0
     - 4
     - 18.41
     - -13.83
     - 41.24
     - 3.333
     - 0.8603
   * - 0.75
     - 1
     - 3
     - 17.52
     - -17.46
     - 38.79
     - 11.29
     - 0.8591
   * - 0.75
     - 2
     - 3
     - 15.91
     - -21.53
     - 35.88
     - 14.2
     - 0.8599
   * - 0.75
     - 3
     - 3
     - 15
     - -20.7
     - 33.58
     - 8.945
     - 0.8592
   * - 1
     - 0
     - 3
     - 20.94
     - -10.78
     - 48.66
     - 3.355
     - 0.8588
   * - 1
     - 1
     - 3
     - 17.02
     - -22.67
     - 39.27
     - 11.34
     - 0.8575
   * - 1
     - 2
     - 3
     - 15.36
     - -32.54
     - 34.45
     - 13.6
     - 0.8583
   * - 1
     - 3
     - 2
     - 16.6
     - -10.49
     - 33.36
     - 8.608
     - 0.8575

``vss_in`` at ``tt``
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - HR3 (dB)
     - K
     - Delta
   * - 0
     - 0
     - 4
     - 19.07
     - -18.42
     - 30.43
     - 3.252
     - 0.8884
   * - 0
     - 1
     - 4
     - 16.24
     - -37.29
     - 26.06
     - 11.43
     - 0.887
   * - 0
     - 2
     - 3
     - 17.14
     - -10.75
     - 37.04
     - 30.61
     - 0.887
   * - 0
     - 3
     - 3
     - 16.28
     - -10.36
     - 33.34
     - 56.26
     - 0.8877
   * - 0.1
     - 0
     - 4
     - 19.07
     - -16.77
     - 34.84
     - 3.27
     - 0.8791
   * - 0.1
     - 1
     - 3
     - 18.62
     - -11.04
     - 35.57
     - 11.3
     - 0.8784
   * - 0.1
     - 2
     - 3
     - 17.14
     - -11.46
     - 37.64
     - 29.58
     - 0.8787
   * - 0.1
     - 3
     - 3
     - 16.28
     - -11.1
     - 40.29
     - 22.58
     - 0.8791
   * - 0.2
     - 0
     - 4
     - 19.07
     - -15.09
     - 38.25
     - 3.289
     - 0.8706
   * - 0.2
     - 1
     - 3
     - 18.61
     - -11.56
     - 38.35
     - 11.17
     - 0.87
   * - 0.2
     - 2
     - 3
     - 17.14
     - -12.27
     - 38.62
     - 17.55
     - 0.8706
   * - 0.2
     - 3
     - 3
     - 16.28
     - -11.96
     - 38.95
     - 13.02
     - 0.8707
   * - 0.25
     - 0
     - 4
     - 19.07
     - -14.28
     - 39.74
     - 3.299
     - 0.8677
   * - 0.25
     - 1
     - 3
     - 18.61
     - -11.83
     - 39.19
     - 11.1
     - 0.8672
   * - 0.25
     - 2
     - 3
     - 17.14
     - -12.71
     - 38.82
     - 14.2
     - 0.8679
   * - 0.25
     - 3
     - 3
     - 16.28
     - -12.45
     - 38.59
     - 10.47
     - 0.8679
   * - 0.3
     - 0
     - 4
     - 19.07
     - -13.49
     - 41.15
     - 3.31
     - 0.8654
   * - 0.3
     - 1
     - 3
     - 18.61
     - -12.1
     - 39.84
     - 11.04
     - 0.8649
   * - 0.3
     - 2
     - 3
     - 17.14
     - -13.19
     - 38.96
     - 12.46
     - 0.8657
   * - 0.3
     - 3
     - 3
     - 16.28
     - -12.98
     - 38.36
     - 9.11
     - 0.8656
   * - 0.35
     - 0
     - 4
     - 19.06
     - -12.74
     - 42.5
     - 3.321
     - 0.8636
   * - 0.35
     - 1
     - 3
     - 18.61
     - -12.35
     - 40.36
     - 10.97
     - 0.863
   * - 0.35
     - 2
     - 3
     - 17.14
     - -13.7
     - 39.06
     - 11.43
     - 0.8639
   * - 0.35
     - 3
     - 3
     - 16.28
     - -13.56
     - 38.21
     - 8.302
     - 0.8637
   * - 0.4
     - 0
     - 4
     - 19.06
     - -12.02
     - 43.81
     - 3.332
     - 0.8621
   * - 0.4
     - 1
     - 3
     - 18.61
     - -12.6
     - 40.77
     - 10.91
     - 0.8615
   * - 0.4
     - 2
     - 3
     - 17.14
     - -14.23
     - 39.13
     - 10.76
     - 0.8624
   * - 0.4
     - 3
     - 3
     - 16.28
     - -14.2
     - 38.1
     - 7.788
     - 0.8622
   * - 0.5
     - 0
     - 4
     - 19.06
     - -10.67
     - 46.35
     - 3.356
     - 0.8598
   * - 0.5
     - 1
     - 3
     - 18.61
     - -13.01
     - 41.41
     - 10.77
     - 0.8591
   * - 0.5
     - 2
     - 3
     - 17.14
     - -15.36
     - 39.23
     - 10.01
     - 0.8601
   * - 0.5
     - 3
     - 3
     - 16.28
     - -15.67
     - 37.95
     - 7.203
     - 0.8598
   * - 0.75
     - 0
     - 3
     - 21.99
     - -7.55
     - 53.7
     - 3.427
     - 0.8562
   * - 0.75
     - 1
     - 3
     - 18.61
     - -13.14
     - 42.35
     - 10.44
     - 0.8555
   * - 0.75
     - 2
     - 3
     - 17.14
     - -17.44
     - 39.37
     - 9.358
     - 0.8566
   * - 0.75
     - 3
     - 3
     - 16.28
     - -20.17
     - 37.76
     - 6.671
     - 0.8561
   * - 1
     - 0
     - 3
     - 21.98
     - -6.587
     - 59.95
     - 3.52
     - 0.8542
   * - 1
     - 1
     - 3
     - 18.61
     - -11.46
     - 42.87
     - 10.11
     - 0.8535
   * - 1
     - 2
     - 3
     - 17.13
     - -15.13
     - 39.43
     - 9.177
     - 0.8546
   * - 1
     - 3
     - 3
     - 16.28
     - -18.34
     - 37.67
     - 6.514
     - 0.8541

``rf_in`` at ``ss_cold``
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - HR3 (dB)
     - K
     - Delta
   * - 0.25
     - 0
     - 3
     - 20.51
     - -14.38
     - 42.28
     - 3.136
     - 0.8593
   * - 0.25
     - 1
     - 2
     - 18.11
     - -18.81
     - 35.59
     - 12.01
     - 0.8585
   * - 0.25
     - 2
     - 1
     - 18.38
     - -11.65
     - 27.9
     - 21.06
     - 0.8595
   * - 0.25
     - 3
     - 1
     - 17.17
     - -13.87
     - 28
     - 15.57
     - 0.8593
   * - 0.5
     - 0
     - 3
     - 20.52
     - -11.32
     - 38.96
     - 3.121
     - 0.8747
   * - 0.5
     - 1
     - 2
     - 18.11
     - -15.53
     - 36.83
     - 11.97
     - 0.8744
   * - 0.5
     - 2
     - 1
     - 18.38
     - -13.11
     - 37.83
     - 20.79
     - 0.8752
   * - 0.5
     - 3
     - 1
     - 17.17
     - -16.57
     - 37.68
     - 15.37
     - 0.8754
   * - 0.75
     - 0
     - 3
     - 20.52
     - -8.095
     - 38.5
     - 3.104
     - 0.8824
   * - 0.75
     - 1
     - 1
     - 20.57
     - -9.326
     - 38.46
     - 11.93
     - 0.8823
   * - 0.75
     - 2
     - 1
     - 18.38
     - -13.63
     - 37.05
     - 20.54
     - 0.883
   * - 0.75
     - 3
     - 1
     - 17.17
     - -17.18
     - 36.44
     - 15.21
     - 0.8835
   * - 1
     - 0
     - 2
     - 23.8
     - -5.883
     - 41.15
     - 3.087
     - 0.8862
   * - 1
     - 1
     - 1
     - 20.57
     - -8.938
     - 38.32
     - 11.88
     - 0.8863
   * - 1
     - 2
     - 1
     - 18.39
     - -12.19
     - 36.79
     - 20.32
     - 0.887
   * - 1
     - 3
     - 1
     - 17.17
     - -13.93
     - 36.04
     - 15.06
     - 0.8876

``lg`` at ``ss_cold``
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - HR3 (dB)
     - K
     - Delta
   * - 0.5
     - 0
     - 3
     - 22.21
     - -8.968
     - 40.39
     - 3.108
     - 0.8747
   * - 0.5
     - 1
     - 2
     - 19.49
     - -11.5
     - 37.96
     - 11.92
     - 0.8744
   * - 0.5
     - 2
     - 2
     - 17.38
     - -17.53
     - 37.04
     - 20.76
     - 0.8752
   * - 0.5
     - 3
     - 2
     - 16.3
     - -22.78
     - 36.99
     - 15.36
     - 0.8754
   * - 1
     - 0
     - 3
     - 20.52
     - -11.32
     - 38.96
     - 3.121
     - 0.8747
   * - 1
     - 1
     - 2
     - 18.11
     - -15.53
     - 36.83
     - 11.97
     - 0.8744
   * - 1
     - 2
     - 1
     - 18.38
     - -13.11
     - 37.83
     - 20.79
     - 0.8752
   * - 1
     - 3
     - 1
     - 17.17
     - -16.57
     - 37.68
     - 15.37
     - 0.8754
   * - 1.5
     - 0
     - 2
     - 21.98
     - -10.38
     - 40.2
     - 3.133
     - 0.8747
   * - 1.5
     - 1
     - 1
     - 19.11
     - -14.35
     - 37.64
     - 12.02
     - 0.8744
   * - 1.5
     - 2
     - 1
     - 17.13
     - -19.24
     - 36.83
     - 20.81
     - 0.8752
   * - 1.5
     - 3
     - 0
     - 18.18
     - -11.92
     - 38.51
     - 15.39
     - 0.8754
   * - 2
     - 0
     - 2
     - 20.35
     - -10.53
     - 38.82
     - 3.146
     - 0.8747
   * - 2
     - 1
     - 0
     - 20.35
     - -10.92
     - 38.68
     - 12.07
     - 0.8744
   * - 2
     - 2
     - 0
     - 18.13
     - -17.06
     - 37.63
     - 20.83
     - 0.8752
   * - 2
     - 3
     - 0
     - 16.96
     - -22.65
     - 37.55
     - 15.41
     - 0.8754

``vdd`` at ``ss_cold``
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - HR3 (dB)
     - K
     - Delta
   * - 0.5
     - 0
     - 3
     - 20.03
     - -9.532
     - 39.06
     - 2.714
     - 0.8716
   * - 0.5
     - 1
     - 2
     - 17.94
     - -14.42
     - 37.61
     - 8.869
     - 0.8716
   * - 0.5
     - 2
     - 1
     - 18.27
     - -12.8
     - 38.79
     - 10.48
     - 0.8726
   * - 0.5
     - 3
     - 1
     - 17.08
     - -16.2
     - 38.79
     - 8.602
     - 0.873
   * - 1
     - 0
     - 3
     - 20.52
     - -11.32
     - 38.96
     - 3.121
     - 0.8747
   * - 1
     - 1
     - 2
     - 18.11
     - -15.53
     - 36.83
     - 11.97
     - 0.8744
   * - 1
     - 2
     - 1
     - 18.38
     - -13.11
     - 37.83
     - 20.79
     - 0.8752
   * - 1
     - 3
     - 1
     - 17.17
     - -16.57
     - 37.68
     - 15.37
     - 0.8754
   * - 1.5
     - 0
     - 3
     - 20.81
     - -12.76
     - 38.97
     - 3.966
     - 0.8753
   * - 1.5
     - 1
     - 2
     - 18.38
     - -16.83
     - 36.44
     - 19.36
     - 0.8749
   * - 1.5
     - 2
     - 1
     - 18.58
     - -13.6
     - 36.88
     - 16.87
     - 0.8757
   * - 1.5
     - 3
     - 1
     - 17.31
     - -17.1
     - 35.95
     - 13.55
     - 0.8759
   * - 2
     - 0
     - 2
     - 24.08
     - -10.05
     - 41.6
     - 5.919
     - 0.8756
   * - 2
     - 1
     - 1
     - 21.21
     - -10.33
     - 38.47
     - 16.71
     - 0.8751
   * - 2
     - 2
     - 1
     - 18.86
     - -14.4
     - 36.49
     - 15.39
     - 0.8758
   * - 2
     - 3
     - 1
     - 17.53
     - -17.89
     - 35.16
     - 12.92
     - 0.876

``vss`` at ``ss_cold``
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - HR3 (dB)
     - K
     - Delta
   * - 0.25
     - 0
     - 2
     - 23.6
     - -9.171
     - 41.06
     - 8.063
     - 0.8673
   * - 0.25
     - 1
     - 2
     - 18.23
     - -17.7
     - 35.52
     - 12.05
     - 0.867
   * - 0.25
     - 2
     - 1
     - 18.49
     - -13.68
     - 35.32
     - 12.46
     - 0.8673
   * - 0.25
     - 3
     - 1
     - 17.25
     - -17.1
     - 33.96
     - 10.9
     - 0.8672
   * - 0.5
     - 0
     - 3
     - 20.52
     - -11.32
     - 38.96
     - 3.121
     - 0.8747
   * - 0.5
     - 1
     - 2
     - 18.11
     - -15.53
     - 36.83
     - 11.97
     - 0.8744
   * - 0.5
     - 2
     - 1
     - 18.38
     - -13.11
     - 37.83
     - 20.79
     - 0.8752
   * - 0.5
     - 3
     - 1
     - 17.17
     - -16.57
     - 37.68
     - 15.37
     - 0.8754
   * - 1
     - 0
     - 3
     - 21.41
     - -7.544
     - 40.3
     - 1.435
     - 0.8766
   * - 1
     - 1
     - 2
     - 17.82
     - -12.44
     - 38.07
     - 4.22
     - 0.8761
   * - 1
     - 2
     - 1
     - 18.08
     - -11.63
     - 40.75
     - 8.994
     - 0.8769
   * - 1
     - 3
     - 1
     - 16.92
     - -15.18
     - 41.81
     - 11.36
     - 0.8772
   * - 1.5
     - 0
     - 4
     - 19.03
     - -11.11
     - 38.42
     - 0.994
     - 0.877
   * - 1.5
     - 1
     - 2
     - 17.44
     - -10.43
     - 37.98
     - 2.691
     - 0.8764
   * - 1.5
     - 2
     - 1
     - 17.66
     - -10.18
     - 40.2
     - 5.327
     - 0.8772
   * - 1.5
     - 3
     - 1
     - 16.55
     - -13.73
     - 38.75
     - 8.989
     - 0.8774
   * - 2
     - 0
     - 4
     - 19.71
     - -11.6
     - 38.94
     - 0.7601
     - 0.8771
   * - 2
     - 1
     - 2
     - 17.03
     - -9.069
     - 37.37
     - 2.048
     - 0.8764
   * - 2
     - 2
     - 2
     - 14.81
     - -14.56
     - 36.18
     - 3.87
     - 0.8772
   * - 2
     - 3
     - 1
     - 16.04
     - -12.45
     - 35.87
     - 6.328
     - 0.8774

``vss_rf`` at ``ss_cold``
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - HR3 (dB)
     - K
     - Delta
   * - 0
     - 0
     - 3
     - 20.74
     - -11.26
     - 38.99
     - 3.108
     - 0.8746
   * - 0
     - 1
     - 2
     - 18.47
     - -15.35
     - 37
     - 11.92
     - 0.8745
   * - 0
     - 2
     - 1
     - 18.84
     - -11.28
     - 38.56
     - 18.4
     - 0.877
   * - 0
     - 3
     - 1
     - 17.63
     - -13.6
     - 39.09
     - 13.91
     - 0.88
   * - 0.1
     - 0
     - 3
     - 20.63
     - -11.3
     - 38.97
     - 3.114
     - 0.8797
   * - 0.1
     - 1
     - 2
     - 18.29
     - -15.54
     - 36.91
     - 11.95
     - 0.8796
   * - 0.1
     - 2
     - 1
     - 18.61
     - -12.15
     - 38.2
     - 19.8
     - 0.8805
   * - 0.1
     - 3
     - 1
     - 17.4
     - -14.96
     - 38.39
     - 15.09
     - 0.8813
   * - 0.2
     - 0
     - 3
     - 20.52
     - -11.32
     - 38.96
     - 3.121
     - 0.8747
   * - 0.2
     - 1
     - 2
     - 18.11
     - -15.53
     - 36.83
     - 11.97
     - 0.8744
   * - 0.2
     - 2
     - 1
     - 18.38
     - -13.11
     - 37.83
     - 20.79
     - 0.8752
   * - 0.2
     - 3
     - 1
     - 17.17
     - -16.57
     - 37.68
     - 15.37
     - 0.8754
   * - 0.25
     - 0
     - 3
     - 20.46
     - -11.31
     - 38.96
     - 3.125
     - 0.8728
   * - 0.25
     - 1
     - 2
     - 18.02
     - -15.44
     - 36.8
     - 11.98
     - 0.8724
   * - 0.25
     - 2
     - 1
     - 18.27
     - -13.63
     - 37.65
     - 20.77
     - 0.8732
   * - 0.25
     - 3
     - 1
     - 17.05
     - -17.48
     - 37.33
     - 14.27
     - 0.8733
   * - 0.3
     - 0
     - 3
     - 20.4
     - -11.3
     - 38.97
     - 3.128
     - 0.8712
   * - 0.3
     - 1
     - 2
     - 17.93
     - -15.31
     - 36.76
     - 12
     - 0.8707
   * - 0.3
     - 2
     - 1
     - 18.16
     - -14.18
     - 37.46
     - 20.19
     - 0.8715
   * - 0.3
     - 3
     - 1
     - 16.93
     - -18.46
     - 36.98
     - 13.2
     - 0.8715
   * - 0.35
     - 0
     - 3
     - 20.35
     - -11.28
     - 38.98
     - 3.131
     - 0.87
   * - 0.35
     - 1
     - 1
     - 20.26
     - -9.828
     - 38.71
     - 12.01
     - 0.8694
   * - 0.35
     - 2
     - 1
     - 18.05
     - -14.75
     - 37.27
     - 19.71
     - 0.8702
   * - 0.35
     - 3
     - 1
     - 16.82
     - -19.51
     - 36.63
     - 12.29
     - 0.8701
   * - 0.4
     - 0
     - 3
     - 20.29
     - -11.25
     - 39.01
     - 3.134
     - 0.8689
   * - 0.4
     - 1
     - 1
     - 20.16
     - -10.1
     - 38.67
     - 12.02
     - 0.8683
   * - 0.4
     - 2
     - 1
     - 17.94
     - -15.35
     - 37.08
     - 19.1
     - 0.8691
   * - 0.4
     - 3
     - 1
     - 16.71
     - -20.6
     - 36.28
     - 11.57
     - 0.8689
   * - 0.5
     - 0
     - 3
     - 20.17
     - -11.16
     - 39.08
     - 3.141
     - 0.8673
   * - 0.5
     - 1
     - 1
     - 19.96
     - -10.67
     - 38.6
     - 12.05
     - 0.8665
   * - 0.5
     - 2
     - 1
     - 17.72
     - -16.61
     - 36.69
     - 17.72
     - 0.8673
   * - 0.5
     - 3
     - 1
     - 16.48
     - -22.62
     - 35.58
     - 10.5
     - 0.867
   * - 0.75
     - 0
     - 3
     - 19.88
     - -10.79
     - 39.52
     - 3.159
     - 0.8647
   * - 0.75
     - 1
     - 1
     - 19.46
     - -12.28
     - 38.47
     - 12.11
     - 0.8638
   * - 0.75
     - 2
     - 1
     - 17.17
     - -19.28
     - 35.66
     - 15.27
     - 0.8646
   * - 0.75
     - 3
     - 0
     - 18.13
     - -10.98
     - 35.74
     - 8.796
     - 0.8641
   * - 1
     - 0
     - 2
     - 22.78
     - -8.544
     - 43.01
     - 3.177
     - 0.8632
   * - 1
     - 1
     - 1
     - 18.95
     - -14.07
     - 38.48
     - 12.18
     - 0.8622
   * - 1
     - 2
     - 0
     - 18.97
     - -10.49
     - 36.56
     - 14.48
     - 0.8631
   * - 1
     - 3
     - 0
     - 17.5
     - -13.77
     - 33.95
     - 8.508
     - 0.8625

``vss_in`` at ``ss_cold``
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - HR3 (dB)
     - K
     - Delta
   * - 0
     - 0
     - 3
     - 20.52
     - -13.59
     - 33.02
     - 3.084
     - 0.8924
   * - 0
     - 1
     - 2
     - 18.11
     - -18.25
     - 31.14
     - 12.24
     - 0.891
   * - 0
     - 2
     - 1
     - 18.38
     - -11.94
     - 33.92
     - 33.4
     - 0.8909
   * - 0
     - 3
     - 1
     - 17.17
     - -14.33
     - 38.11
     - 62.87
     - 0.8915
   * - 0.1
     - 0
     - 3
     - 20.52
     - -12.47
     - 36.4
     - 3.102
     - 0.8831
   * - 0.1
     - 1
     - 2
     - 18.11
     - -17.04
     - 35.09
     - 12.11
     - 0.8826
   * - 0.1
     - 2
     - 1
     - 18.38
     - -12.55
     - 37.19
     - 32.36
     - 0.883
   * - 0.1
     - 3
     - 1
     - 17.17
     - -15.46
     - 38.92
     - 23.59
     - 0.8835
   * - 0.2
     - 0
     - 3
     - 20.52
     - -11.32
     - 38.96
     - 3.121
     - 0.8747
   * - 0.2
     - 1
     - 2
     - 18.11
     - -15.53
     - 36.83
     - 11.97
     - 0.8744
   * - 0.2
     - 2
     - 1
     - 18.38
     - -13.11
     - 37.83
     - 20.79
     - 0.8752
   * - 0.2
     - 3
     - 1
     - 17.17
     - -16.57
     - 37.68
     - 15.37
     - 0.8754
   * - 0.25
     - 0
     - 3
     - 20.52
     - -10.74
     - 40.05
     - 3.132
     - 0.8719
   * - 0.25
     - 1
     - 2
     - 18.11
     - -14.74
     - 37.38
     - 11.9
     - 0.8716
   * - 0.25
     - 2
     - 1
     - 18.38
     - -13.35
     - 37.98
     - 16.5
     - 0.8725
   * - 0.25
     - 3
     - 1
     - 17.17
     - -17.05
     - 37.46
     - 12.11
     - 0.8727
   * - 0.3
     - 0
     - 3
     - 20.52
     - -10.18
     - 41.04
     - 3.142
     - 0.8697
   * - 0.3
     - 1
     - 2
     - 18.11
     - -13.96
     - 37.8
     - 11.84
     - 0.8694
   * - 0.3
     - 2
     - 1
     - 18.38
     - -13.55
     - 38.09
     - 14.18
     - 0.8703
   * - 0.3
     - 3
     - 1
     - 17.17
     - -17.42
     - 37.31
     - 10.35
     - 0.8705
   * - 0.35
     - 0
     - 3
     - 20.52
     - -9.624
     - 41.96
     - 3.154
     - 0.8679
   * - 0.35
     - 1
     - 1
     - 20.57
     - -9.287
     - 40.12
     - 11.77
     - 0.8676
   * - 0.35
     - 2
     - 1
     - 18.38
     - -13.69
     - 38.16
     - 12.83
     - 0.8686
   * - 0.35
     - 3
     - 1
     - 17.17
     - -17.63
     - 37.2
     - 9.304
     - 0.8687
   * - 0.4
     - 0
     - 3
     - 20.52
     - -9.082
     - 42.82
     - 3.166
     - 0.8664
   * - 0.4
     - 1
     - 1
     - 20.56
     - -9.328
     - 40.39
     - 11.7
     - 0.8661
   * - 0.4
     - 2
     - 1
     - 18.38
     - -13.76
     - 38.22
     - 11.98
     - 0.8672
   * - 0.4
     - 3
     - 1
     - 17.17
     - -17.63
     - 37.13
     - 8.605
     - 0.8673
   * - 0.5
     - 0
     - 3
     - 20.52
     - -8.044
     - 44.38
     - 3.191
     - 0.8641
   * - 0.5
     - 1
     - 1
     - 20.56
     - -9.343
     - 40.8
     - 11.57
     - 0.8638
   * - 0.5
     - 2
     - 1
     - 18.38
     - -13.65
     - 38.3
     - 11.04
     - 0.865
   * - 0.5
     - 3
     - 1
     - 17.16
     - -16.95
     - 37.02
     - 7.809
     - 0.865
   * - 0.75
     - 0
     - 2
     - 23.79
     - -5.79
     - 49.91
     - 3.268
     - 0.8607
   * - 0.75
     - 1
     - 1
     - 20.56
     - -8.889
     - 41.41
     - 11.23
     - 0.8603
   * - 0.75
     - 2
     - 1
     - 18.38
     - -11.91
     - 38.41
     - 10.22
     - 0.8616
   * - 0.75
     - 3
     - 0
     - 19.56
     - -8.952
     - 38.85
     - 7.078
     - 0.8615
   * - 1
     - 0
     - 2
     - 23.78
     - -4.864
     - 52.36
     - 3.369
     - 0.8587
   * - 1
     - 1
     - 1
     - 20.56
     - -7.681
     - 41.76
     - 10.88
     - 0.8583
   * - 1
     - 2
     - 0
     - 20.98
     - -7.371
     - 40.61
     - 9.99
     - 0.8597
   * - 1
     - 3
     - 0
     - 19.55
     - -9.325
     - 38.78
     - 6.854
     - 0.8595

``rf_in`` at ``ff_hot``
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - HR3 (dB)
     - K
     - Delta
   * - 0.25
     - 0
     - 5
     - 18.05
     - -17.43
     - 41.71
     - 3.758
     - 0.8503
   * - 0.25
     - 1
     - 6
     - 14.76
     - -18.5
     - 29.55
     - 11.62
     - 0.8492
   * - 0.25
     - 2
     - 6
     - 13.96
     - -13.52
     - 28.87
     - 17.44
     - 0.85
   * - 0.25
     - 3
     - 6
     - 13.4
     - -11.47
     - 28.35
     - 12.82
     - 0.8495
   * - 0.5
     - 0
     - 5
     - 18.05
     - -18.88
     - 37.67
     - 3.734
     - 0.8663
   * - 0.5
     - 1
     - 6
     - 14.76
     - -24.47
     - 36.48
     - 11.57
     - 0.8657
   * - 0.5
     - 2
     - 6
     - 13.96
     - -16.81
     - 37.58
     - 17.14
     - 0.8663
   * - 0.5
     - 3
     - 6
     - 13.4
     - -13.8
     - 34.11
     - 12.62
     - 0.8663
   * - 0.75
     - 0
     - 5
     - 18.05
     - -15.5
     - 37.47
     - 3.707
     - 0.8741
   * - 0.75
     - 1
     - 5
     - 16.94
     - -13.19
     - 37.22
     - 11.52
     - 0.8739
   * - 0.75
     - 2
     - 6
     - 13.96
     - -22.09
     - 35.95
     - 16.87
     - 0.8744
   * - 0.75
     - 3
     - 6
     - 13.4
     - -17.35
     - 36.33
     - 12.43
     - 0.8747
   * - 1
     - 0
     - 5
     - 18.05
     - -11.25
     - 37.4
     - 3.679
     - 0.8782
   * - 1
     - 1
     - 5
     - 16.94
     - -15.16
     - 36.93
     - 11.46
     - 0.8781
   * - 1
     - 2
     - 5
     - 16.12
     - -12.25
     - 36.89
     - 16.63
     - 0.8786
   * - 1
     - 3
     - 5
     - 15.57
     - -10.41
     - 36.86
     - 12.27
     - 0.8789

``lg`` at ``ff_hot``
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - HR3 (dB)
     - K
     - Delta
   * - 0.5
     - 0
     - 6
     - 17.16
     - -21.37
     - 36.96
     - 3.704
     - 0.8663
   * - 0.5
     - 1
     - 6
     - 15.98
     - -14.47
     - 37.45
     - 11.49
     - 0.8657
   * - 0.5
     - 2
     - 6
     - 15.11
     - -11.15
     - 38.59
     - 17.11
     - 0.8663
   * - 0.5
     - 3
     - 6
     - 14.5
     - -9.63
     - 35.31
     - 12.6
     - 0.8663
   * - 1
     - 0
     - 5
     - 18.05
     - -18.88
     - 37.67
     - 3.734
     - 0.8663
   * - 1
     - 1
     - 6
     - 14.76
     - -24.47
     - 36.48
     - 11.57
     - 0.8657
   * - 1
     - 2
     - 6
     - 13.96
     - -16.81
     - 37.58
     - 17.14
     - 0.8663
   * - 1
     - 3
     - 6
     - 13.4
     - -13.8
     - 34.11
     - 12.62
     - 0.8663
   * - 1.5
     - 0
     - 4
     - 18.88
     - -14.85
     - 38.35
     - 3.765
     - 0.8663
   * - 1.5
     - 1
     - 5
     - 15.65
     - -20.69
     - 37.16
     - 11.64
     - 0.8657
   * - 1.5
     - 2
     - 5
     - 14.9
     - -13.88
     - 38.51
     - 17.16
     - 0.8663
   * - 1.5
     - 3
     - 5
     - 14.39
     - -11.4
     - 35.37
     - 12.63
     - 0.8663
   * - 2
     - 0
     - 4
     - 17.42
     - -18
     - 37.12
     - 3.794
     - 0.8663
   * - 2
     - 1
     - 4
     - 16.52
     - -15.46
     - 37.84
     - 11.71
     - 0.8657
   * - 2
     - 2
     - 4
     - 15.9
     - -10.96
     - 39.49
     - 17.18
     - 0.8663
   * - 2
     - 3
     - 5
     - 13.34
     - -15.3
     - 34.23
     - 12.65
     - 0.8663

``vdd`` at ``ff_hot``
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - HR3 (dB)
     - K
     - Delta
   * - 0.5
     - 0
     - 5
     - 17.43
     - -15.63
     - 38.05
     - 3.394
     - 0.8636
   * - 0.5
     - 1
     - 6
     - 14.55
     - -28.85
     - 38.08
     - 8.825
     - 0.8633
   * - 0.5
     - 2
     - 6
     - 13.83
     - -17.58
     - 44.13
     - 11.06
     - 0.864
   * - 0.5
     - 3
     - 6
     - 13.3
     - -14.17
     - 52.78
     - 9.357
     - 0.8642
   * - 1
     - 0
     - 5
     - 18.05
     - -18.88
     - 37.67
     - 3.734
     - 0.8663
   * - 1
     - 1
     - 6
     - 14.76
     - -24.47
     - 36.48
     - 11.57
     - 0.8657
   * - 1
     - 2
     - 6
     - 13.96
     - -16.81
     - 37.58
     - 17.14
     - 0.8663
   * - 1
     - 3
     - 6
     - 13.4
     - -13.8
     - 34.11
     - 12.62
     - 0.8663
   * - 1.5
     - 0
     - 5
     - 18.71
     - -31.14
     - 37.85
     - 4.565
     - 0.8668
   * - 1.5
     - 1
     - 5
     - 17.34
     - -11.28
     - 37.47
     - 18.2
     - 0.8662
   * - 1.5
     - 2
     - 6
     - 14.2
     - -15.97
     - 34.89
     - 14.35
     - 0.8667
   * - 1.5
     - 3
     - 6
     - 13.57
     - -13.39
     - 31.35
     - 11.46
     - 0.8667
   * - 2
     - 0
     - 4
     - 21.51
     - -11.29
     - 40
     - 6.82
     - 0.867
   * - 2
     - 1
     - 5
     - 17.9
     - -11.42
     - 37.41
     - 11.74
     - 0.8663
   * - 2
     - 2
     - 6
     - 14.59
     - -15.11
     - 34.09
     - 13.28
     - 0.8669
   * - 2
     - 3
     - 6
     - 13.86
     - -12.95
     - 30.59
     - 11
     - 0.8668

``vss`` at ``ff_hot``
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - HR3 (dB)
     - K
     - Delta
   * - 0.25
     - 0
     - 5
     - 17.88
     - -28.24
     - 37.39
     - 8.813
     - 0.8596
   * - 0.25
     - 1
     - 5
     - 17.05
     - -11.1
     - 35.84
     - 15.37
     - 0.8589
   * - 0.25
     - 2
     - 6
     - 14.03
     - -15.83
     - 32.1
     - 14
     - 0.8589
   * - 0.25
     - 3
     - 6
     - 13.45
     - -13.38
     - 29.21
     - 10.6
     - 0.8583
   * - 0.5
     - 0
     - 5
     - 18.05
     - -18.88
     - 37.67
     - 3.734
     - 0.8663
   * - 0.5
     - 1
     - 6
     - 14.76
     - -24.47
     - 36.48
     - 11.57
     - 0.8657
   * - 0.5
     - 2
     - 6
     - 13.96
     - -16.81
     - 37.58
     - 17.14
     - 0.8663
   * - 0.5
     - 3
     - 6
     - 13.4
     - -13.8
     - 34.11
     - 12.62
     - 0.8663
   * - 1
     - 0
     - 6
     - 16.25
     - -15.23
     - 36.22
     - 1.654
     - 0.868
   * - 1
     - 1
     - 6
     - 14.47
     - -29.08
     - 38.71
     - 4.249
     - 0.8673
   * - 1
     - 2
     - 6
     - 13.71
     - -18.42
     - 34.33
     - 8.429
     - 0.868
   * - 1
     - 3
     - 6
     - 13.2
     - -14.52
     - 27.3
     - 11.59
     - 0.868
   * - 1.5
     - 0
     - 6
     - 16.93
     - -11.58
     - 36.7
     - 1.049
     - 0.8682
   * - 1.5
     - 1
     - 6
     - 13.99
     - -18.63
     - 37.67
     - 2.759
     - 0.8675
   * - 1.5
     - 2
     - 6
     - 13.3
     - -18.42
     - 30.07
     - 5.111
     - 0.8682
   * - 1.5
     - 3
     - 6
     - 12.88
     - -14.9
     - 23.66
     - 8.297
     - 0.8682
   * - 2
     - 0
     - 7
     - 13.84
     - -24.04
     - 33.84
     - 0.7273
     - 0.8683
   * - 2
     - 1
     - 6
     - 13.3
     - -14.31
     - 35.79
     - 2.088
     - 0.8675
   * - 2
     - 2
     - 6
     - 12.67
     - -16.83
     - 27.49
     - 3.781
     - 0.8682
   * - 2
     - 3
     - 6
     - 12.39
     - -14.79
     - 21.51
     - 5.95
     - 0.8683

``vss_rf`` at ``ff_hot``
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - HR3 (dB)
     - K
     - Delta
   * - 0
     - 0
     - 5
     - 18.29
     - -17.24
     - 37.11
     - 3.711
     - 0.8648
   * - 0
     - 1
     - 6
     - 15.12
     - -23.69
     - 36.12
     - 11.53
     - 0.8639
   * - 0
     - 2
     - 6
     - 14.38
     - -15.08
     - 39
     - 16.2
     - 0.8659
   * - 0
     - 3
     - 6
     - 13.84
     - -12.35
     - 35.16
     - 12.04
     - 0.8683
   * - 0.1
     - 0
     - 5
     - 18.17
     - -18.04
     - 37.35
     - 3.722
     - 0.8715
   * - 0.1
     - 1
     - 6
     - 14.94
     - -24.72
     - 36.28
     - 11.55
     - 0.8711
   * - 0.1
     - 2
     - 6
     - 14.17
     - -15.98
     - 38.29
     - 15.85
     - 0.8716
   * - 0.1
     - 3
     - 6
     - 13.62
     - -13.08
     - 34.69
     - 12.01
     - 0.8721
   * - 0.2
     - 0
     - 5
     - 18.05
     - -18.88
     - 37.67
     - 3.734
     - 0.8663
   * - 0.2
     - 1
     - 6
     - 14.76
     - -24.47
     - 36.48
     - 11.57
     - 0.8657
   * - 0.2
     - 2
     - 6
     - 13.96
     - -16.81
     - 37.58
     - 17.14
     - 0.8663
   * - 0.2
     - 3
     - 6
     - 13.4
     - -13.8
     - 34.11
     - 12.62
     - 0.8663
   * - 0.25
     - 0
     - 5
     - 17.99
     - -19.31
     - 37.87
     - 3.74
     - 0.8642
   * - 0.25
     - 1
     - 5
     - 16.84
     - -11.71
     - 38.29
     - 11.58
     - 0.8636
   * - 0.25
     - 2
     - 6
     - 13.86
     - -17.16
     - 37.22
     - 17.93
     - 0.8642
   * - 0.25
     - 3
     - 6
     - 13.29
     - -14.14
     - 33.78
     - 12.98
     - 0.8641
   * - 0.3
     - 0
     - 5
     - 17.93
     - -19.74
     - 38.1
     - 3.746
     - 0.8626
   * - 0.3
     - 1
     - 5
     - 16.74
     - -12.07
     - 38.4
     - 11.59
     - 0.8619
   * - 0.3
     - 2
     - 6
     - 13.75
     - -17.46
     - 36.86
     - 18.87
     - 0.8625
   * - 0.3
     - 3
     - 6
     - 13.18
     - -14.46
     - 33.42
     - 13.14
     - 0.8623
   * - 0.35
     - 0
     - 5
     - 17.87
     - -20.17
     - 38.38
     - 3.752
     - 0.8612
   * - 0.35
     - 1
     - 5
     - 16.64
     - -12.44
     - 38.52
     - 11.6
     - 0.8604
   * - 0.35
     - 2
     - 6
     - 13.65
     - -17.68
     - 36.5
     - 18.52
     - 0.8611
   * - 0.35
     - 3
     - 6
     - 13.07
     - -14.75
     - 33.04
     - 12.38
     - 0.8608
   * - 0.4
     - 0
     - 5
     - 17.8
     - -20.58
     - 38.7
     - 3.758
     - 0.8601
   * - 0.4
     - 1
     - 5
     - 16.54
     - -12.84
     - 38.65
     - 11.61
     - 0.8592
   * - 0.4
     - 2
     - 5
     - 15.66
     - -10.22
     - 38.14
     - 17.88
     - 0.86
   * - 0.4
     - 3
     - 6
     - 12.96
     - -15
     - 32.64
     - 11.76
     - 0.8595
   * - 0.5
     - 0
     - 5
     - 17.68
     - -21.3
     - 39.54
     - 3.77
     - 0.8583
   * - 0.5
     - 1
     - 5
     - 16.34
     - -13.7
     - 38.94
     - 11.64
     - 0.8574
   * - 0.5
     - 2
     - 5
     - 15.43
     - -10.89
     - 37.41
     - 16.62
     - 0.8581
   * - 0.5
     - 3
     - 5
     - 14.83
     - -9.422
     - 34.07
     - 10.91
     - 0.8576
   * - 0.75
     - 0
     - 5
     - 17.36
     - -21.92
     - 44.36
     - 3.801
     - 0.8556
   * - 0.75
     - 1
     - 5
     - 15.85
     - -16.38
     - 39.8
     - 11.7
     - 0.8544
   * - 0.75
     - 2
     - 5
     - 14.86
     - -12.85
     - 35.54
     - 14.97
     - 0.8553
   * - 0.75
     - 3
     - 5
     - 14.23
     - -11.08
     - 31.56
     - 9.732
     - 0.8545
   * - 1
     - 0
     - 5
     - 17.04
     - -20.34
     - 43.36
     - 3.832
     - 0.854
   * - 1
     - 1
     - 5
     - 15.35
     - -20.2
     - 40.13
     - 11.76
     - 0.8528
   * - 1
     - 2
     - 5
     - 14.3
     - -15.26
     - 33.59
     - 14.67
     - 0.8536
   * - 1
     - 3
     - 5
     - 13.64
     - -13.02
     - 28.94
     - 9.513
     - 0.8528

``vss_in`` at ``ff_hot``
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Band
     - Code
     - Gain (dB)
     - S11 (dB)
     - HR3 (dB)
     - K
     - Delta
   * - 0
     - 0
     - 5
     - 18.05
     - -18.73
     - 27.67
     - 3.698
     - 0.8846
   * - 0
     - 1
     - 6
     - 14.76
     - -19.97
     - 16.96
     - 11.85
     - 0.883
   * - 0
     - 2
     - 6
     - 13.96
     - -14.2
     - 41.65
     - 30.54
     - 0.8829
   * - 0
     - 3
     - 6
     - 13.4
     - -11.93
     - 32.54
     - 54.99
     - 0.8834
   * - 0.1
     - 0
     - 5
     - 18.05
     - -19.11
     - 33.4
     - 3.715
     - 0.875
   * - 0.1
     - 1
     - 6
     - 14.76
     - -22.19
     - 31.56
     - 11.71
     - 0.8743
   * - 0.1
     - 2
     - 6
     - 13.96
     - -15.38
     - 34.74
     - 29.56
     - 0.8746
   * - 0.1
     - 3
     - 6
     - 13.4
     - -12.79
     - 23.02
     - 23.65
     - 0.8748
   * - 0.2
     - 0
     - 5
     - 18.05
     - -18.88
     - 37.67
     - 3.734
     - 0.8663
   * - 0.2
     - 1
     - 6
     - 14.76
     - -24.47
     - 36.48
     - 11.57
     - 0.8657
   * - 0.2
     - 2
     - 6
     - 13.96
     - -16.81
     - 37.58
     - 17.14
     - 0.8663
   * - 0.2
     - 3
     - 6
     - 13.4
     - -13.8
     - 34.11
     - 12.62
     - 0.8663
   * - 0.25
     - 0
     - 5
     - 18.05
     - -18.53
     - 39.57
     - 3.743
     - 0.8633
   * - 0.25
     - 1
     - 5
     - 16.94
     - -11.68
     - 39.5
     - 11.5
     - 0.8627
   * - 0.25
     - 2
     - 6
     - 13.96
     - -17.63
     - 37.96
     - 13.86
     - 0.8635
   * - 0.25
     - 3
     - 6
     - 13.4
     - -14.37
     - 35.61
     - 10.24
     - 0.8633
   * - 0.3
     - 0
     - 5
     - 18.05
     - -18.04
     - 41.39
     - 3.754
     - 0.861
   * - 0.3
     - 1
     - 5
     - 16.94
     - -12.01
     - 40.46
     - 11.43
     - 0.8604
   * - 0.3
     - 2
     - 6
     - 13.96
     - -18.53
     - 38.19
     - 12.14
     - 0.8612
   * - 0.3
     - 3
     - 6
     - 13.4
     - -14.99
     - 36.18
     - 8.959
     - 0.861
   * - 0.35
     - 0
     - 5
     - 18.05
     - -17.44
     - 43.17
     - 3.764
     - 0.8591
   * - 0.35
     - 1
     - 5
     - 16.94
     - -12.35
     - 41.19
     - 11.36
     - 0.8585
   * - 0.35
     - 2
     - 6
     - 13.96
     - -19.52
     - 38.34
     - 11.14
     - 0.8593
   * - 0.35
     - 3
     - 6
     - 13.4
     - -15.67
     - 36.42
     - 8.203
     - 0.8591
   * - 0.4
     - 0
     - 5
     - 18.05
     - -16.77
     - 44.95
     - 3.775
     - 0.8575
   * - 0.4
     - 1
     - 5
     - 16.94
     - -12.71
     - 41.77
     - 11.29
     - 0.8569
   * - 0.4
     - 2
     - 6
     - 13.96
     - -20.57
     - 38.45
     - 10.51
     - 0.8578
   * - 0.4
     - 3
     - 6
     - 13.4
     - -16.4
     - 36.52
     - 7.71
     - 0.8575
   * - 0.5
     - 0
     - 5
     - 18.05
     - -15.33
     - 48.68
     - 3.799
     - 0.8551
   * - 0.5
     - 1
     - 5
     - 16.94
     - -13.47
     - 42.62
     - 11.15
     - 0.8545
   * - 0.5
     - 2
     - 5
     - 16.12
     - -10.72
     - 40.39
     - 9.81
     - 0.8554
   * - 0.5
     - 3
     - 6
     - 13.4
     - -18.07
     - 36.59
     - 7.138
     - 0.855
   * - 0.75
     - 0
     - 5
     - 18.05
     - -11.79
     - 62.6
     - 3.865
     - 0.8514
   * - 0.75
     - 1
     - 5
     - 16.94
     - -15.4
     - 43.81
     - 10.8
     - 0.8507
   * - 0.75
     - 2
     - 5
     - 16.12
     - -12.73
     - 40.53
     - 9.209
     - 0.8518
   * - 0.75
     - 3
     - 5
     - 15.57
     - -10.85
     - 38.47
     - 6.61
     - 0.8512
   * - 1
     - 0
     - 4
     - 20.5
     - -8.117
     - 69.73
     - 3.946
     - 0.8494
   * - 1
     - 1
     - 5
     - 16.94
     - -15.88
     - 44.41
     - 10.45
     - 0.8486
   * - 1
     - 2
     - 5
     - 16.12
     - -15.44
     - 40.59
     - 9.05
     - 0.8497
   * - 1
     - 3
     - 5
     - 15.57
     - -13.28
     - 38.39
     - 6.448
     - 0.8491

This page is generated by benches/package_table.py from the run of ``make package`` on 2026-12-24 at commit 3a7ae4f, which ran ``signoff sim benches/package.toml package --samples 0 -j 1 --corner CORNER`` for each corner in 17 minutes.
