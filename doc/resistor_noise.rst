Resistor noise in ngspice
=========================

The noise figure rests on two kinds of resistor that must make thermal noise in .noise: the kit's rppd (an OSDI r3_cmc model), which forms the gate feeds, loads and detector, and the ideal resistor that models the coil's loss in the benches. The bench ``resistor_noise`` puts each alone into 1 pF and reads its output noise at 10 kHz, where the capacitor is open, against 4kTR with R taken from its own dc current.

.. list-table::
   :header-rows: 1

   * - Resistor
     - R
     - Noise power over 4kTR
   * - rppd, w 0.5 um, l 115 um (the stage's gate feed)
     - 58.5 kohm
     - 0.99999
   * - ideal 5.2 ohm (coil loss at 830 MHz)
     - 5.2 ohm
     - 1.0000

Run: ``signoff sim signoff/phoqlna.toml resistor_noise --corner tt``, 2026-12-23. Both resistors make their full thermal noise, so the noise figure counts the coil loss, the gate feed and the load.
