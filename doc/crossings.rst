Corner crossings
================

Each block's shortest bench runs once at the crossings of the specification's ranges: slow and cold, fast and hot at the low supply, and passives against transistors at both ends of the temperature range. The benches and their rows are those of the sign-off, with the corners below in place of the locked ones.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``ss_cold``
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ``ff_hot_low``
     - ff
     - 1.08 V
     - 105 C
     - bcs
   * - ``ss_bcs_cold``
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ``ss_bcs_hot``
     - ss
     - 1.08 V
     - 105 C
     - bcs
   * - ``ff_wcs_cold``
     - ff
     - 1.32 V
     - -40 C
     - wcs
   * - ``ff_wcs_hot``
     - ff
     - 1.32 V
     - 105 C
     - wcs

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
   * - receive chain
     - ``rf``, ``op`` (headroom)
   * - tuning
     - ``tune``
   * - detector and comparator
     - ``resolve``, once without mismatch (``crossing_resolve``)
   * - bias and start-up
     - ``op``, ``power``
   * - logic through the analog buffers
     - ``logic_smoke``

``make crossings`` runs ``signoff sim benches/crossings.toml rf tune op power resolve logic_smoke --samples 0 -j 2 --corner CORNER`` once for each corner. The run of 2026-12-24 at commit a48fd65 took 17 minutes. The receive power limit holds at the typical corner alone, so its crossing figures are for reference. The tables are generated from the run's output by benches/sweep_table.py.

Results
-------

Each cell holds the worst figure over the bands, with its band, as signoff prints it.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ``ss_cold``
     - ``ff_hot_low``
     - ``ss_bcs_cold``
     - ``ss_bcs_hot``
     - ``ff_wcs_cold``
     - ``ff_wcs_hot``
   * - ``gain``
     - at least 10 dB
     - 16.75 (band 3)
     - 12.03 (band 3)
     - 13.14 (band 3)
     - 11.52 (band 3)
     - 17.95 (band 3)
     - 16.54 (band 3)
   * - ``hr3``
     - at least 25 dB
     - 34.37 (band 3)
     - 32.82 (band 3)
     - 32.9 (band 3)
     - 32.91 (band 3)
     - 34.38 (band 3)
     - 34.34 (band 3)
   * - ``s11``
     - at most -8 dB
     - -9.142 (band 0)
     - -12.68 (band 1)
     - -11.72 (band 1)
     - -12.66 (band 1)
     - -9.114 (band 0)
     - -9.65 (band 0)
   * - ``rx_power``
     - at most 12 mW
     - 5.943
     - 6.965
     - 5.946
     - 6.227
     - 8.841
     - 9.491
   * - ``op_headroom``
     - at least 0 mV
     - 202.6
     - 161.9
     - 202.6
     - 222.7
     - 238.9
     - 129.7
   * - ``fine_span``
     - at least 14 %
     - 12.19 (band 3), missed
     - 11.8 (band 0), missed
     - 11.84 (band 0), missed
     - 11.75 (band 0), missed
     - 12.18 (band 3), missed
     - 12.17 (band 3), missed
   * - ``fine_step``
     - at most 2 %
     - 1.916 (band 0)
     - 1.847 (band 3)
     - 1.849 (band 3)
     - 1.846 (band 3)
     - 1.916 (band 0)
     - 1.911 (band 0)
   * - ``crossing_resolve``
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``crossing_logic_code``
     - at least 5, at most 5
     - 5
     - 5
     - 5
     - 5
     - 5
     - 5
   * - ``crossing_logic_fine``
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1

Rows missed or not measured:

- At ``ss_cold``, ``fine_span`` is 12.19 % (band 3), against at least 14 %.
- At ``ff_hot_low``, ``fine_span`` is 11.8 % (band 0), against at least 14 %.
- At ``ss_bcs_cold``, ``fine_span`` is 11.84 % (band 0), against at least 14 %.
- At ``ss_bcs_hot``, ``fine_span`` is 11.75 % (band 0), against at least 14 %.
- At ``ff_wcs_cold``, ``fine_span`` is 12.18 % (band 3), against at least 14 %.
- At ``ff_wcs_hot``, ``fine_span`` is 12.17 % (band 3), against at least 14 %.
