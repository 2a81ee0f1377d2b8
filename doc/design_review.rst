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

Review of the first cut
-----------------------

The first cut was read device by device, its sign-off was rerun on a clean clone, and the suspect cases were simulated one bench at one corner.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ``ff_hot`` the held level droops 9.6 mV in 200 ns against a 3% step of about 13 mV, so 7 of 8 samples decide wrong. A search holds code 0's level for seven codes (1.4 us), and the hold nodes kept their clamp devices during the search.
     - serious
     - Nothing but the track gates touches a hold node during a search, and the droop over 1.4 us at ``ff_hot`` stays below a fifth of the step.
     - ``resolve`` with a long-hold case and its droop printed, 8 samples at every corner. The droop is at most 2.7 mV over 1.4 us.
   * - C2
     - With 0.10 to 0.15 pF more at ``lg`` from the drawn bank, band 0 sits at code 0 at ``ss_hot`` with S11 of -10.6 dB, or 4.1% low.
     - serious
     - The core carries estimated plate and route loads, the coil is 22 nH, the stage device is 152 um and the fine switches are narrower, and the bank is re-centred on the extracted core (see Input network).
     - ``rf``, ``noise`` and ``tune`` print the searched code at every band and corner, and ``bank`` prints the capacitance at ``lg`` for each code.
   * - C3
     - With one ground for the input loop and the stage, 0.3 nH in series with vdd and vss takes band 0 S11 to -7.9 dB at tt and 0.5 nH to -0.8 dB.
     - serious
     - Both banks and the pads return through their own pin ``vss_rf``. A 12 pF decoupler with a 9 ohm damping resistor resonates with 1 nH of bond wires at 1.45 GHz with a Q near 1, between the bands and their third harmonics.
     - ``stability`` with 0.5 nH on vdd and vss and 0.1 nH on ``vss_rf``, all 32 codes.
   * - C4
     - S11 is -7.98 dB at ``ff_cold`` band 3.
     - moderate
     - cp raised so that R_st sits near 1.1 times the loop loss at tt, because the cap corners raise R_st by about 20% at the fast corners.
     - ``s11`` row at every band and corner, at most -9 dB aimed for.
   * - C5
     - One trim tone of -26 dBm leaves 4.9 dB of backoff at tt band 0 and 2.6 dB at ``ss_cold`` band 0.
     - moderate
     - A tone level for each band, held in one file and used by the trim, p1db and resolve benches.
     - ``trim_tone_backoff`` at every band and corner.
   * - C6
     - The op bench read devices by instance path, which the extracted core renumbers.
     - moderate
     - Headroom of the stage and cascode from one-finger replicas driven by the core's node voltages, which keep their names after extraction.
     - ``op_headroom`` at every corner.
   * - C7
     - The 2 pF dc block divides the gate node of about 0.42 pF by 0.82.
     - minor
     - The stage device is now 152 um, so the gate node is about 0.33 pF and the block divides by 0.86. A larger block would add capacitance at ``lg``, which the loop cannot afford.
     - ``gain`` row, at least 13.6 dB on the schematic.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The segment switches' bodies sit on ``vss_rf`` and the stage's on vss, while every substrate tie joins one substrate, so the extraction finds one net where the schematic has two.
     - serious
     - Every substrate tie and MOS body of ``core`` sits on ``vss_rf``. The stage's sources keep the net vss.
     - LVS of ``core``.
   * - P2
     - The device through the dc block is 0.35 pF, so the fixed part at ``lg`` is 0.73 pF against 0.71 pF before drawing.
     - serious
     - Coil of 22 nH (24 nH left no room once the core was drawn), stage device of 152 um, fine switches of 3 and 4 um, and the bank re-centred on the extracted core.
     - Searched codes printed by the AC benches at every band and corner.
   * - P3
     - cp and the bond wire of ``vss_rf`` resonate near 3 f0, so 0.5 nH takes pad HR3 to 6.4 dB at band 0.
     - serious
     - The gain, HR3, S11 and NF rows stay at the pads with ideal grounds. The datasheet requires a ``vss_rf`` return of at most 0.05 nH, and the stability rows use it.
     - Withdrawn with the split return of D1. No package gives 0.05 nH, and the package rows now read the pin frame in a reference package with 0.2 nH on each return.
   * - P5
     - The additions bring CI near its 30 minutes.
     - moderate
     - Faults aim at the shortest bench that catches them, codes are set by ``alter`` instead of a ``reset``, the long transients use the KLU solver, both configurations run at once, and CI prints its wall time.
     - ``.ci/run``, which printed 1772 s on a clean clone of commit 9230249 (2026-12-24).
   * - P6
     - A pure square law within 0.6 V allows about 4.8 dB of level spread for one tone.
     - moderate
     - The spread of each band's tone over the corners is taken from the gain over corners, and the detector is sized for both ends.
     - ``resolve`` at both ends of each corner's level range, 8 samples at every corner. The high end misread at ``ss_cold`` until the detector's transmission gates were widened to 2 um / 4 um (Design failures).

Review of the drawn core and of the package plan
------------------------------------------------

The drawn core was simulated in a package, one bench at one corner, and the plan for the package and the drawn leaves was then worked by hand. Figures in the last column come from the clean-clone ``.ci/run`` of commit a1c5f4a (2026-12-24, 1575 s) unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The gate is referred to ``vss_rf`` and the stage's source to vss, so the source's current at 3 f0 drops a voltage on the ``vss_rf`` return that reaches the gate-source voltage whole. On the extracted core at tt, 0.1 nH on ``vss_rf`` takes pad HR3 to 21.9 to 23.6 dB and 0.3 nH to -8.4 dB.
     - serious
     - The cp bank returns through its own pin ``vss_in``, with its switches' bodies on the substrate. The gate bank, the core's substrate and both pads stay on ``vss_rf``, and the stage on vss.
     - ``package_hr3`` with both returns at 0.2 and at 0.5 nH, every band and corner: at least 33.99 dB. LVS of ``core`` and the fault ``cp_switch_return``.
   * - D2
     - Moving the stage's source onto ``vss_rf`` instead makes the shared return series feedback, and abs(S11) at the pin reaches +0.58 dB with 0.2 nH and +4.3 dB with 0.5 nH.
     - serious
     - Not taken. The split return of D1 keeps the stage's current in vss.
     - ``k_factor`` and ``delta`` in the reference package, 32 codes, 10 MHz to 20 GHz: K at least 2.72, abs(delta) at most 0.884.
   * - D3
     - A single 1 nH rf_in bond in series with cp lowers R_st so far that NF and S11 cannot both hold in the package.
     - serious
     - Two bond wires on rf_in (0.5 nH, 0.4 to 0.6 nH) in the reference package, cp lowered 7.5% and the base fine switches doubled.
     - ``package_s11`` with the rf_in bond at 0.4 and 0.6 nH: at most -9.41 dB. ``package_nf``: 5.34 dB at ``ss_hot`` band 1, on the pending list after three attempts (Design failures).
   * - D4
     - The 12 pF decoupler with 1.0 nH on vdd and 0.5 nH on vss resonates at 1.19 GHz, 11% above band 0.
     - moderate
     - 8 pF with a 13 ohm damping resistor, which resonates with the package's 1.5 nH at 1.45 GHz with a Q near 1.
     - The package rows and ``k_factor`` in the reference package.
   * - D5
     - The corners already use codes 1 to 6 at bare pads, and the package pulls the centre down by about two codes.
     - serious
     - The datasheet gives a coil of 20.6 nH within 2% for the reference package, sized on the package's own pull.
     - ``package_centre`` with the rf_in and lg bonds and the coil at both ends together: at most 1.21%. The package search uses codes 0 to 7 there, and 1 to 6 in the reference package itself.
   * - D6
     - In a package cp and its return pull the pad voltage down at 3 f0, so pad-frame HR3 reads 15 to 22 dB where the pin frame reads 33 to 39 dB.
     - moderate
     - Every package row reads the pin frame, with ``rf_in`` on the board side of its bond. The specification's rows stay at the pads.
     - ``package_gain`` and ``package_hr3``.
   * - D7
     - The follower, bias, decoupler, pads, detector and comparator are simulated from their schematics, and the core's bench repeats the bias diode and the follower.
     - moderate
     - Every analog leaf drawn, each with its own configuration and row. The models configuration lists every leaf's layout, and the core's bench uses the drawn follower and bias.
     - The six leaf configurations (``follower_gain``, ``bias_mirror_error``, ``supply_resonance``, ``pad_cap``, ``detector_step`` and ``strongarm_offset``), each with zero DRC errors and an LVS match, and every row of the models configuration on the extracted chain. The ``tool-analog-load-cells`` row left the pending list. The ``tool-rppd-body`` row left it too, because the kit's rppd model carries the body capacitance to its body terminal by itself (7.7 fF for the follower's 80 um feed and 11.0 fF for the core's 115 um feed, from an .ac at 1 GHz with both ends tied), so the capacitance reaches the gate although Magic's own copy stays on a tied-off net.
   * - D8
     - NF was 4.96 dB at ``ss_hot`` band 1 and S11 -9.14 dB at ``ss_cold`` band 0, and CI took 1575 to 1772 s.
     - moderate
     - cp lowered 7.5% and the base fine switches doubled. The trim transient ends at 2.1 us, because the production tester starts its search three clock cycles after reset instead of ten.
     - ``nf`` and ``s11``: with every leaf drawn, at most 4.72 dB (``ss_hot`` band 3, 0.28 dB inside the limit) and -8.82 dB (``ff_cold`` band 3, 0.82 dB inside), both short of the margins aimed for. ``.ci/run`` printed 1790 s with every leaf drawn.

Review of the package and the drawn leaves, and of the plan for the mixer
-------------------------------------------------------------------------

The landed design with every leaf drawn was read block by block and its CI rerun on a clean clone, and the suspect package cases were simulated one bench at a time (L1 and L2). The plan for the passive mixer behind the buffer was then worked by hand (M1 to M5). The mixer is a drawn block of its own outside the macro's boundary, and spice/receiver.sp joins it to the macro at ``rf_out``. Figures in the last column come from the clean-clone ``.ci/run`` named in the README's results unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The sign-off reads each out-of-reach entry of the fine span row as a record file, so the locked text entries gave an error, and the row stood only through the pending list.
     - moderate
     - The three attempts are written as records (doc/attempts), each with its design, its figures with band and corner, and the run that made them. The lock names those files.
     - The models configuration reports ``fine_span`` as unmet and recorded out of reach, at 11.7% (``ff_hot`` band 0).
   * - L2
     - The ``vss_in`` bond is in series with cp like the rf_in bond, but the S11 row moved only the rf_in bond. 0.5 nH on ``vss_in`` with the rf_in bond at 0.6 nH gives -6.81 dB at ``ss_hot`` band 0.
     - moderate
     - The ``vss_in`` range is narrowed to 0.2 to 0.25 nH, so the cp path's series inductance (rf_in bond plus ``vss_in`` bond) stays within 0.6 to 0.85 nH, which the datasheet states. The S11 row moves both bonds to their ends together.
     - ``package_s11`` with rf_in at 0.4 nH and ``vss_in`` at 0.2 nH, and with 0.6 nH and 0.25 nH: at most -8.64 dB (``ss_hot`` band 0).
   * - M1
     - A 2 pF coupling in series with c_bb and the next stage's 1 pF gives a path time constant of 110 ps against the 391 ps window at 640 MHz, so the mixer samples instead of integrating and its own HR3 falls to 3.6 dB.
     - serious
     - The coupling is six times c_bb (42 pF against 6.9 pF) with ``mix_in`` held at vss through 41 kohm of rppd, so the switches see the whole supply as gate drive. Switches of 10 um. The lower follower level, the other choice, would move every row of the macro.
     - ``mixer_tau`` at least 0.4 ns at every corner: 0.47 ns (``ff_cold``) to 0.90 ns. ``mixer_hr3`` at least 34 dB at every band and corner: 39.0 dB (``ss_cold`` band 3).
   * - M2
     - A whole-chain transient with the LO running needs steps near 20 ps and takes minutes, so twenty of them do not fit CI.
     - serious
     - One whole-chain transient (tt, band 1) against the composed bench, and the other rows on the composed bench: the chain's .ac at the searched code, then the drawn follower and mixer from the stage's Thevenin source. ``make mixer`` runs the whole-chain transient at every band and corner.
     - ``mixer_agreement`` within 0.5 dB: -0.13 dB. doc/mixer.rst from ``make mixer``: within 0.27 dB at every band and corner. The receiver's new rows still add about 2,700 core-seconds, and CI printed 2015 to 2466 s against its aim of 30 minutes.
   * - M3
     - Matched paths kick only at 4 f_LO, and the third-order product of the two tones lands on f_LO, so a leakage row read with the tones on passes for any mixer.
     - moderate
     - The tones are off, and f_LO is read over eight fixed-seed mismatch samples, with 4 f_LO printed.
     - ``lo_leakage`` at band 0 and every corner: at most -156.9 dBm (``ss_hot``), -165.4 dBm at 4 f_LO. The crossed-phase fault is left to ``image_rejection``, which catches it (-0.2 to +0.1 dB), because the leakage row cannot.
   * - M4
     - With the LO running the mixer is a conductance of about 2 mS, which no capacitance figure shows, and it costs the follower 0.6 to 0.8 dB.
     - moderate
     - The load row reads the pad gain into the running mixer against 0.5 pF.
     - ``mixer_load`` at most 1 dB at every band and corner: 0.65 dB (``ff_cold`` band 3).
   * - M5
     - At each window start the paths' voltages differ, and the charge pushed back into ``rf_out`` can exceed the follower's tail current, so the follower and mixer compress near 140 mV.
     - moderate
     - Switches of 66 ohm in series with the follower's 33 ohm hold the current at each window's start near 1.8 mA at 250 mV, under the follower's 2.5 mA tail. The README states the swing beside the LNA's own ``rf_out`` at its input compression point.
     - ``mixer_swing`` at least 250 mV at tt and ``ss_cold``: 343 mV (``ss_cold`` band 0), against 247 to 276 mV at ``rf_out`` for the LNA's own input compression point there.
   * - N1
     - The results named neither the gain whose peak the centre rows read nor the fine step's base, and core.spice's use was unstated.
     - moderate
     - Rows name the source gain and the band target; core.spice's use is stated.
     - Documents only.
