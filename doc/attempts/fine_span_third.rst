Fine span, third attempt
========================

The third of three attempts to bring the fine span to the specification's 14%, and the one with the best span.

Design
------

The bank of the second attempt, sized again for steps of 1.92% at bands 0 and 1 and 1.88% at bands 2 and 3, nearer 2% at the bands with the most margin.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Band and corner
     - Value
   * - Fine span, least
     - every band and corner
     - 12.6%
   * - Fine span, greatest
     - every band and corner
     - 13.5%
   * - Fine step, greatest
     - 0, ``ss_hot``
     - 1.99%

The span rose by 0.4 to 0.9%, still short of 14%, while the largest step came within 0.01% of the step row's limit, so a mismatch sample would break the step row. The design was not kept, and the second attempt's sizes stand.

Run
---

The bench ``tune`` of the models configuration (signoff/phoqlna.toml) at every band and at the five corners of the locked limits, 2026-12-24. The figures were recorded in the design failures with commit 0714851, which also brought the drawn core, and the record does not say whether that run simulated the core from its schematic or as drawn.
