Fine span, second attempt
=========================

The second of three attempts to bring the fine span to the specification's 14%. Seven steps of at most 2% reach 14% only if every step is exactly 2.00% at every band and corner, while the steps move by 3 to 5% between the slow and fast corners.

Design
------

The seven thermometer elements grow with code and are sized for each band for equal steps of 1.84% at tt. Fractional elements are built from half units in series. This is the design that was kept, because its largest step leaves room for mismatch.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Band and corner
     - Value
   * - Fine span, least
     - every band and corner
     - 12.1%
   * - Fine span, greatest
     - every band and corner
     - 13.1%
   * - Fine step, greatest
     - 3, ``ff_hot``
     - 1.91%
   * - Fine steps over the corners
     - every band
     - 1.79 to 1.91%

Run
---

The bench ``tune`` of the models configuration (signoff/phoqlna.toml) at every band and at the five corners of the locked limits, 2026-12-24. The figures were recorded in the design failures with commit 0714851, which also brought the drawn core, and the record does not say whether that run simulated the core from its schematic or as drawn.

Later state of the kept design
------------------------------

The kept bank was sized again on the extracted core with the 22 nH coil, because the drawn bank adds capacitance at ``lg`` and its segments couple. In the clean-clone CI run of commit 1701c5a (``signoff run signoff/phoqlna.toml -j 8``, five corners, 2026-12-25) the span reads 11.7% at ``ff_hot`` band 0 and at most 12.5% at any band and corner, with the greatest step at 1.97% (``ss_cold`` band 0).
