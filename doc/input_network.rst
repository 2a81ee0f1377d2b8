Input network
=============

The input loop is the 50 ohm source with the source-side bank ``cp`` at ``rf_in``, the board coil between the pads, and the gate-side capacitance at ``lg`` (gate bank, pad and the stage seen through the dc block). The coil is 24 nH with a Q of 30 at each band centre. A coil of 30 nH left no room at ``lg`` once the bank carried its plate and route loads, because the off capacitance of the 28 fine segments and the three band lines alone is about 0.45 pF at band 0.

Values at tt
------------

Capacitances are read by the ``bank`` bench at the band target with the coil left off, on schematic transistors with the estimated plate and route loads of the core. R_st is the series equivalent of 50 ohm in parallel with ``cp``.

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
     - 5.38
     - 7.09
     - 7.5
     - 0.904
     - 1.184
     - 1.79
   * - 1
     - 830
     - 4.17
     - 9.32
     - 7.2
     - 1.541
     - 2.044
     - 2.19
   * - 2
     - 710
     - 3.57
     - 11.54
     - 6.6
     - 2.139
     - 2.856
     - 1.90
   * - 3
     - 640
     - 3.22
     - 13.20
     - 6.2
     - 2.666
     - 3.579
     - 1.65

Run: ``signoff sim signoff/phoqlna.toml bank --corner tt --at band=0,1,2,3``, 2026-12-24, schematic.

R_st sits near 1.1 times the loop loss at tt rather than the 1.4 of the plan. The cap corners move ``cp`` by about 9% either way, so R_st rises about 20% at the fast corners, where the match was short before, and falls at the slow ones, where the noise figure is highest.

The fixed part at ``lg`` at band 0 and code 0 is 0.904 pF, of which the bank's own fixed capacitor is 20 fF. The rest is the pad and ESD (0.16 pF), the stage through the 2 pF dc block (about 0.24 pF with the 152 um device), the off segments and band lines (about 0.45 pF) and the estimated wiring.

Searched codes
--------------

Every AC bench searches the code at 27 C and 1.2 V of its process corner. The tuning step is near 1.8% and the cap corners move the centre by about 2.5 codes at bands 1 to 3 and 1.7 codes at band 0.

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
   * - ss_cold, ss_hot
     - 2
     - 1
     - 1
     - 1
   * - ff_cold, ff_hot
     - 5
     - 5
     - 6
     - 6

Run: ``signoff sim signoff/phoqlna.toml rf noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at band=0,1,2,3``, 2026-12-24, schematic with estimated loads.
