Receiver with the mixer
=======================

The receiver joins the macro and the passive mixer at ``rf_out`` (spice/receiver.sp). The four LO phases are each high for a quarter period, in the order I+, Q+, I-, Q- on ``lo0`` to ``lo3``, and each baseband node carries the next stage's 1 pF and 20 kohm to ``vss``. The LO runs at the band centre.

Each point of this sweep is one transient of the whole extracted receive chain with the mixer at ``rf_out`` and the trim circuits idle, at the fine code that the .ac search finds with the LO stopped. The tone comes from the 50 ohm source at -40 dBm available power, 5 MHz above f_LO. The gain is the 5 MHz component of the differential I output (``bb_ip`` - ``bb_in``) over the tone at the ``rf_in`` pad, both from ngspice's Fourier analysis of the transient's last 200 ns.

The sign-off's mixer rows use a composed bench instead, because a transient of the whole chain takes minutes. There the chain's .ac into 0.5 pF gives the stage's output at the searched code, and a transient of the follower and mixer alone, fed from the stage's Thevenin source, gives the baseband. Every point of the sweep also computes that composed gain in the same run. The sign-off runs one whole-chain point, at tt and band 1, and holds the difference within 0.5 dB there (``mixer_agreement``). The sweep's own rows hold the whole-chain gain at 13 dB or more and the difference within 0.5 dB at every point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - f_LO (MHz)
     - Code (chain / composed)
     - Whole chain (dB)
     - Composed (dB)
     - Difference (dB)
   * - ``tt``
     - 0
     - 1070
     - 4 / 4
     - 23.4
     - 23.66
     - -0.2655
   * - ``tt``
     - 1
     - 830
     - 4 / 4
     - 20.42
     - 20.55
     - -0.1289
   * - ``tt``
     - 2
     - 710
     - 4 / 4
     - 19.05
     - 19.14
     - -0.08939
   * - ``tt``
     - 3
     - 640
     - 4 / 4
     - 18.19
     - 18.26
     - -0.07145
   * - ``ss_cold``
     - 0
     - 1070
     - 4 / 4
     - 22.87
     - 23.1
     - -0.2277
   * - ``ss_cold``
     - 1
     - 830
     - 2 / 2
     - 22.7
     - 22.84
     - -0.14
   * - ``ss_cold``
     - 2
     - 710
     - 2 / 2
     - 20.52
     - 20.61
     - -0.09024
   * - ``ss_cold``
     - 3
     - 640
     - 2 / 2
     - 19.41
     - 19.48
     - -0.07038
   * - ``ss_hot``
     - 0
     - 1070
     - 4 / 4
     - 20.96
     - 21.19
     - -0.227
   * - ``ss_hot``
     - 1
     - 830
     - 2 / 2
     - 20.85
     - 20.99
     - -0.1402
   * - ``ss_hot``
     - 2
     - 710
     - 2 / 2
     - 18.76
     - 18.86
     - -0.09218
   * - ``ss_hot``
     - 3
     - 640
     - 2 / 2
     - 17.69
     - 17.76
     - -0.07269
   * - ``ff_cold``
     - 0
     - 1070
     - 5 / 5
     - 23.18
     - 23.43
     - -0.2545
   * - ``ff_cold``
     - 1
     - 830
     - 6 / 6
     - 20.04
     - 20.16
     - -0.1219
   * - ``ff_cold``
     - 2
     - 710
     - 6 / 6
     - 19.17
     - 19.25
     - -0.08793
   * - ``ff_cold``
     - 3
     - 640
     - 6 / 6
     - 18.56
     - 18.63
     - -0.07156
   * - ``ff_hot``
     - 0
     - 1070
     - 5 / 5
     - 21.61
     - 21.86
     - -0.2512
   * - ``ff_hot``
     - 1
     - 830
     - 6 / 6
     - 18.56
     - 18.68
     - -0.1227
   * - ``ff_hot``
     - 2
     - 710
     - 6 / 6
     - 17.72
     - 17.81
     - -0.08928
   * - ``ff_hot``
     - 3
     - 640
     - 6 / 6
     - 17.12
     - 17.2
     - -0.07306

The least whole-chain gain is 17.12 dB (``ff_hot``, band 3), and the widest difference from the composed gain is -0.2655 dB (``tt``, band 0).

Verdicts
--------

Each row's worst point at each corner, as signoff prints it.

Corner ``tt``
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - Limit
     - Verdict
   * - ``sweep_mixer_gain``
     - 18.1864 dB
     - band 3
     - at least 13
     - met on the schematic
   * - ``sweep_mixer_agreement``
     - -0.265547 dB
     - band 0
     - at least -0.5, at most 0.5
     - met on the schematic

Corner ``ss_cold``
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - Limit
     - Verdict
   * - ``sweep_mixer_gain``
     - 19.4122 dB
     - band 3
     - at least 13
     - met on the schematic
   * - ``sweep_mixer_agreement``
     - -0.227665 dB
     - band 0
     - at least -0.5, at most 0.5
     - met on the schematic

Corner ``ss_hot``
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - Limit
     - Verdict
   * - ``sweep_mixer_gain``
     - 17.69 dB
     - band 3
     - at least 13
     - met on the schematic
   * - ``sweep_mixer_agreement``
     - -0.227029 dB
     - band 0
     - at least -0.5, at most 0.5
     - met on the schematic

Corner ``ff_cold``
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - Limit
     - Verdict
   * - ``sweep_mixer_gain``
     - 18.5555 dB
     - band 3
     - at least 13
     - met on the schematic
   * - ``sweep_mixer_agreement``
     - -0.254546 dB
     - band 0
     - at least -0.5, at most 0.5
     - met on the schematic

Corner ``ff_hot``
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - Limit
     - Verdict
   * - ``sweep_mixer_gain``
     - 17.1235 dB
     - band 3
     - at least 13
     - met on the schematic
   * - ``sweep_mixer_agreement``
     - -0.251193 dB
     - band 0
     - at least -0.5, at most 0.5
     - met on the schematic

This page is generated by benches/mixer_table.py from the run of ``make mixer`` on 2026-12-25 at commit 49969e2, which ran ``signoff sim benches/mixer.toml mixer_chain --samples 0 --at band=0,1,2,3 -j 4 --corner CORNER`` for each corner in 31 minutes.
