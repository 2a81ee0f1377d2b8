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
     - 6.84
     - 7.95
     - 0.998
     - 1.297
     - 1.66
   * - 1
     - 830
     - 3.82
     - 8.99
     - 7.70
     - 1.704
     - 2.243
     - 2.06
   * - 2
     - 710
     - 3.27
     - 10.99
     - 7.13
     - 2.373
     - 3.154
     - 1.73
   * - 3
     - 640
     - 2.95
     - 12.63
     - 6.71
     - 2.960
     - 3.956
     - 1.48

Run: ``signoff sim signoff/phoqlna.toml bank --corner tt --at band=N`` for each band, 2026-12-24, extracted core of commit a1c5f4a.

R_st sits near 1.2 to 1.5 times the loop loss (coil and the series resistance at ``lg``) at tt. The cap corners move ``cp`` by about 9% either way, so R_st rises about 20% at the fast corners, where the match is shortest, and falls at the slow ones, where the noise figure is highest. cp was 8% larger before the package work, which left 0.04 dB of NF margin at ``ss_hot``. The seven base fine switches are 6 and 8 um in two fingers, twice the earlier width, because at band 0 their channel noise was the largest on-chip share of the output noise. They add 11 fF at ``lg`` at code 0.

In the reference package the rf_in bond and the ``vss_in`` down-bond lie in series with cp, so cp looks 1.28 times larger at band 0 and 1.17 times at band 3, and R_st falls to about 0.8 to 1.1 times the loop loss. That is why the package NF at ``ss_hot`` stays above the bare-pad figure (see the datasheet).

The fixed part at ``lg`` at band 0 and code 0 is 0.998 pF on the extracted core. Of it, the bank's own fixed capacitor is 27 fF, the pad and ESD about 0.16 pF, and the stage through the 2 pF dc block about 0.24 pF with the 152 um device. The rest is the off segments, the band lines and their routes.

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

Run: ``signoff run signoff/phoqlna.toml -j 8`` inside ``.ci/run`` on a clean clone of commit a1c5f4a, 2026-12-24, extracted core (searched codes as printed by the ``rf`` bench). Hot and cold corners of one process search the same code, because the search runs at 27 C and 1.2 V.

In the reference package with the 20.6 nH coil, the code search lands one code higher at band 0 and the same elsewhere. With the rf_in and lg bonds and the coil at both ends of their ranges together, it reaches code 0 at the slow corners and code 7 at the fast ones, at bands 2 and 3, and the centre stays within 1.21% of the target (row ``package_centre``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0
     - Band 1
     - Band 2
     - Band 3
   * - tt
     - 4
     - 3
     - 3
     - 3
   * - ss_cold and ss_hot
     - 3
     - 2
     - 1
     - 1
   * - ff_cold and ff_hot
     - 5
     - 6
     - 6
     - 6

Run: the same CI run, as printed by the ``package_rf`` bench with both returns at 0.2 nH.
