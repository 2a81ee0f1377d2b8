Design review
=============

The plan of the macro was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases by hand and ran no simulation. Each finding below was fixed in the plan before the circuits were drawn. The last column names the run or test of this project that covers it, and says where the cover is not built yet.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Pull-ups of 20 kohm on the off switches put 0.5 to 0.76 mS across ``lg`` at band 0 and 27 to 42 ohm into the loop, so NF reaches 5.7 to 6.8 dB and S11 -4.7 to -6.7 dB, and each on pull-up draws 60 uA.
     - serious
     - No pull-ups. An off drain rests near 0 V through the switch's leakage.
     - ``nf`` and ``s11`` rows at band 0, ``rx_power`` at band 3 code 7, and the off-segment shunt ``rf.offseg_shunt_us`` printed by the rf bench.
   * - R2
     - With a 39 nH coil, band 0 needs 0.62 pF at ``lg`` while the fixed parts add up to 0.71 to 0.84 pF, so 1070 MHz centres at 960 to 1047 MHz.
     - serious
     - Coil of 30 nH, the ``lg`` budget line by line, one switch a segment.
     - ``fine_span``, ``fine_step`` and ``trim_centre`` rows.
   * - R3
     - The pad gain peaks at the coil and gate-side resonance, 4.4 to 7.4% below the loop resonance that the trim maximises, so a code search on pad gain lands 2 to 4 codes off.
     - serious
     - Centring and every code search use the gain from the 50 ohm source. The gain and HR3 rows read the pad gain at that code.
     - Each bench states its frame. The trim bench prints the rf bench's searched code beside its own.
   * - R4
     - A 16 um2 input pair has an offset near 2.4 mV (worst of 8 samples) against a 3% step of 1.3 to 3 mV.
     - serious
     - Square-law detector with conversion gain, sized so that a 3% step moves its output by at least 12 mV.
     - ``resolve`` row, 8 samples at every corner.
   * - R5
     - Copying the best level onto a cleared hold capacitor shares charge and leaves it about 97 mV low, so the search ends up to two codes late.
     - serious
     - Two matched sample capacitors in ping-pong, which swap roles on a win.
     - Icarus self-checking testbench with peaks at codes 0, 1, 6 and 7, and the ``trim_centre`` row.
   * - R6
     - Segments in the band-bank ratio give steps of 2.00% at band 0 and 1.87% at band 3, and whole units give 1.72 to 2.29%.
     - serious
     - Segment sizes per band, half units from two units in series, nominal step near 1.85%. The span row is then expected to stay below 14%.
     - ``fine_step`` and ``fine_span`` rows.
   * - R7
     - R_st of 14 ohm against a coil loss of 5.2 ohm gives S11 of -6.5 to -6.8 dB at 640 MHz.
     - moderate
     - R_st near 1.4 times each band's loop loss, and thermometer band lines.
     - ``s11`` row at band 3.
   * - R8
     - The model rows run 60 times, so CI was undercounted.
     - moderate
     - Each model run kept short. CI prints its own wall time.
     - ``.ci/run`` prints its wall time. The model is not built yet.

Cases from the second review
----------------------------

A second review of the plan found three more cases by reading. Each was checked against this design as noted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The benches chose a code at each corner, so ``ss_cold`` and ``ss_hot`` of one part could use different codes and hide the drift of a stored code with temperature and supply.
     - serious
     - Every bench that reads an after-trim figure finds the code at 27 C and 1.2 V of its process corner, then measures at the corner's own temperature and supply with that code held.
     - The shared code search of the AC benches, and the trim bench, which trims at 27 C and 1.2 V and reads the centre at the corner. The model does not exist yet, so its part is listed as pending.
   * - S2
     - A square-law detector that resolves 3% at the lowest rf_out level can run out of headroom at the highest one, so codes near the peak read equal.
     - serious
     - The detector is budgeted for the lowest and highest levels over bands and corners.
     - ``resolve`` runs the chain at the trim tone at every corner, with 8 samples. It holds at tt, ss_cold and ff_cold and fails at ff_hot and ss_hot, and the runs at each corner's lowest and highest levels are not built, so the case is still open and listed as pending.
   * - S3
     - Nothing said when ``done`` falls, so a tester that waits for ``done`` high after a second start could read the previous band's code.
     - serious
     - A search starts on a rising edge of ``trim_start`` and clears ``done`` on that clock. ``done`` and ``trim_code`` hold until the next start, and the tester waits for ``done`` low and then high.
     - Icarus self-checking testbench with four bands in succession without reset.
