Fine span, first attempt
========================

The specification asks the eight fine codes to span at least 14% of frequency in steps of at most 2%. Seven steps of at most 2% reach 14% only if every step is exactly 2.00% at every band and corner, so the span row is out of reach by analysis. This page records the first of three attempts to come near it.

Design
------

The first gate bank had seven equal thermometer elements at each band, each switched by its own sg13_lv NMOS, on the 39 nH coil of the first plan.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Band
     - Corner
     - Value
   * - Step from code 0 to code 1
     - 1
     - tt
     - 2.37%
   * - Step from code 6 to code 7
     - 1
     - tt
     - 1.61%

The peak moves as the inverse square root of the loop capacitance, so an equal element moves it less at every code, and over a span near 14% the step changes by a factor near 1.5. The first step broke the step row's 2%, so the span of this bank was not carried to the other bands and corners, and no span figure of it was recorded.

Run
---

A scratch run of the gate bank at tt (1.2 V, 27 C) on schematic transistors, 2026-12-23, before the ``tune`` bench existed. Its deck was not kept.
