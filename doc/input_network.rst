Input network
=============

The input loop is the 50 ohm source with the source-side bank ``cp`` at ``rf_in``, the board coil between the pads, and the gate-side capacitance at ``lg`` (gate bank, pad and the stage seen through the dc block). The coil is 22 nH with a Q of 30 at each band centre. A coil of 30 nH left no room at ``lg`` once the bank carried its plate and route loads, and 24 nH none once the core was drawn, because the off segments, the band lines and their routes add about 0.55 pF at band 0 on the extracted core (the fixed part below, less the pad, the stage and the fixed capacitor).

Values at tt
------------

Capacitances are read by the ``bank`` bench at the band target with the coil left off, on the extracted core. R_st is the series equivalent of 50 ohm in parallel with ``cp``.

.. list-table::
   :header-rows: 1

   * - Band
     - f0 (MHz)
     - Coil R (ohm)
     - cp (pF)
     - R_st (ohm)
     - lg at code 0 (pF)
     - lg at code 7 (pF)
     - Series R at lg, code 3 (ohm)
   * - 0
     - 1070
     - 4.93
     - 7.34
     - 7.1
     - 0.987
     - 1.294
     - 2.35
   * - 1
     - 830
     - 3.82
     - 9.67
     - 6.8
     - 1.693
     - 2.241
     - 2.25
   * - 2
     - 710
     - 3.27
     - 11.85
     - 6.3
     - 2.362
     - 3.152
     - 1.81
   * - 3
     - 640
     - 2.95
     - 13.63
     - 5.9
     - 2.949
     - 3.955
     - 1.53

Run: ``signoff sim signoff/phoqlna.toml bank --corner tt --at band=0,1,2,3``, 2026-12-24, extracted core.

R_st sits near 1.1 times the loop loss at tt rather than the 1.4 of the plan. The cap corners move ``cp`` by about 9% either way, so R_st rises about 20% at the fast corners, where the match was short before, and falls at the slow ones, where the noise figure is highest.

The fixed part at ``lg`` at band 0 and code 0 is 0.987 pF on the extracted core, against 0.653 pF on the schematic without wire loads (the same run with ``--schematic``). Of it, the bank's own fixed capacitor is 27 fF, the pad and ESD about 0.16 pF, and the stage through the 2 pF dc block about 0.24 pF with the 152 um device. The rest is the off segments, the band lines and their routes.

Searched codes
--------------

Every AC bench searches the code at 27 C and 1.2 V of its process corner. The tuning step is near 1.8% and the cap corners move the centre by about 2.4 codes at bands 1 to 3 and 1.2 codes at band 0, so the slow corners search code 1 at bands 2 and 3 and the fast corners code 6, with no code to spare.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0
     - Band 1
     - Band 2
     - Band 3
   * - tt
     - 3
     - 3
     - 3
     - 3
   * - ss_cold
     - 2
     - 2
     - 1
     - 1
   * - ss_hot
     - 2
     - 2
     - 1
     - 1
   * - ff_cold
     - 5
     - 5
     - 6
     - 6
   * - ff_hot
     - 5
     - 5
     - 6
     - 6

Run: ``signoff run signoff/phoqlna.toml -j 8`` inside ``.ci/run`` on a clean clone of commit 9230249, 2026-12-24, extracted core (searched codes as printed by the ``rf`` bench). Hot and cold corners of one process search the same code, because the search runs at 27 C and 1.2 V.
