Design failures
===============

Each failure met while the macro was designed, with its cause and the fix. Runs are named by bench and corner.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - Fine steps of 2.37% at code 0 and 1.61% at code 7 in band 1 (first gate bank with seven equal elements, scratch run at tt)
     - The peak moves as the inverse square root of the loop capacitance, so an equal element moves it less at every code. Over a span of 14% the step changes by a factor near 1.5.
     - The seven thermometer elements grow with code, sized per band by simulation for a step near 1.85%. The ``fine_step`` row now reads 1.90% at tt and 1.89% at ``ss_cold`` for band 1.
   * - Operating point failed with a singular matrix at the middle node of a half unit (``segment_half``)
     - Two capacitors in series leave their common node with no path at dc. The silicon node floats on leakage, which the models do not carry.
     - A shunt of 1e12 ohm on every node (``rshunt``) in the simulator options. It changes no figure and leaves the circuit as drawn.
   * - Control variables lost between analyses in the benches
     - ngspice keeps ``let`` vectors in the plot of the last analysis, so each new analysis hid the code search's results.
     - The search hands its results on as shell variables (``set``), which outlive every plot.
   * - The first compression bench ran for 9.6 minutes at one corner and then failed its measures
     - Eighteen levels of 80 cycles at 32 points a cycle, and ``meas`` cannot integrate a vector made with ``let`` after ``linearize``.
     - Ten levels of 24 cycles at 16 points a cycle, with the fundamental taken by vector means over whole cycles. One run now takes about 100 s.
   * - Port 2 of the S-parameter analysis pulled ``rf_out`` from 0.55 V to 0.38 V and doubled the supply current
     - A port source loads its node through its 50 ohm at dc too.
     - The stability bench sets the port's dc level to the operating point of ``rf_out`` before the analysis, as a bias tee would.
   * - Two d_cosim instances on Icarus in one run came up with no ports, and a second one on Verilator crashed ngspice
     - The Icarus bridge serves one instance a run, and two Verilator instances with the default ``irreversible`` setting crash ngspice 45.
     - The search logic runs on Icarus and the production tester on Verilator with ``irreversible=2``.
   * - The detector step on the whole chain was 3 to 4 mV for 3%, a quarter of the block bench's, and the trim picked code 0 (``resolve`` and ``trim`` at tt)
     - Gear integration damps the high-Q input loop in a transient, so the gate swing was half of what .ac gives.
     - Trapezoidal integration in the simulator options. The detector step on the chain is now 11 mV.
   * - With trapezoidal steps of a tenth of a period, the trim picked code 1 where the .ac search picks code 3 (``trim`` at tt)
     - Trapezoidal integration pulls a resonance low by about (omega h) squared over 12, 3% at a tenth of a period, so every code peaked two codes early in the transient.
     - The trim transient steps at a thirtieth of a period (0.4%). It now stores code 3, the .ac search's own code, with a centre error of 0.80%.
