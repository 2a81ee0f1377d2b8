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
   * - With the bank's plate and route loads in the core, band 1 searched code 0 at tt and band 0 peaked at 1026 MHz at code 0 (``rf`` and ``tune`` at tt, 30 nH coil)
     - The off capacitance of the 28 fine segments and three band lines (about 0.36 pF at band 0) and the stage through the dc block left the fixed part at ``lg`` at 0.90 pF against the 0.71 pF that 30 nH allows at the top of band 0.
     - Coil of 24 nH, stage device of 152 um instead of 200 um, fine switches of 3 and 4 um, and the bank sized again per band from the capacitance that the ``bank`` bench reads for each code. Band 0 now centres at code 3.5 at tt with 20 fF of the bank's own fixed capacitor left as margin.
   * - NF of 5.08 to 5.41 dB at ``ss_hot`` bands 1 to 3 after cp was raised for the match (``noise`` at ``ss_hot``)
     - The channel noise of the gate band switches was the largest on-chip share of the output noise (3.3 of 16.8 aV2/Hz at band 3), and the bias diode's noise reached the gate and the follower's tail through a 0.6 pF decoupler.
     - Gate band switches widened to about 0.12 um per fF of line capacitance and the bias decoupler raised to 4 pF. NF at ``ss_hot`` is now 4.74 to 4.88 dB.
   * - S11 of -9.4 dB at ``ff_cold`` band 1 with R_st at 1.4 times the loop loss (the loop model of the ``bank`` bench's capacitances, and ``rf`` at ``ff_cold``)
     - The cap corners move cp by about 9%, so R_st rises about 20% at the fast corners. The gain search also picks the code whose resonance lies just above the band target, where the match falls faster than below it.
     - cp raised by 10%, so R_st sits near 1.1 times the loop loss at tt. The worst S11 on the schematic is now -9.44 dB (``ff_cold`` band 1, code 5).
   * - Fine span, second attempt: 12.1 to 13.1% over bands and corners against 14% (``tune`` at every band and corner, 2026-12-24)
     - The elements were sized per band for equal steps of 1.84% at tt, which the half-unit grain holds to 1.79 to 1.91% over the corners. Seven steps of at most 2% reach 14% only if every step is 2.00% at every corner, while the steps move by 3 to 5% between the slow and fast corners.
     - Kept, because the largest step (1.91% at ``ff_hot`` band 3) leaves room for mismatch. The span row stays on the pending list.
   * - Fine span, third attempt: 12.6 to 13.5% against 14% (``tune`` at every band and corner, 2026-12-24, bank sized for steps of 1.92% at bands 0 and 1 and 1.88% at bands 2 and 3)
     - Steps nearer 2% at the bands with the most margin raise the span by 0.4 to 0.9%, but the largest step reaches 1.99% (``ss_hot`` band 0), so a mismatch sample would break the step row.
     - Not kept. The second attempt's sizes stand, and the span row is shown out of reach by the analysis above.
   * - On the extracted core with the 24 nH coil, band 0 centred near code 2 at tt and its steps reached 2.17% at ``ss_hot`` (``bank`` at tt, ``ss_hot`` and ``ff_cold``, extracted)
     - The drawn bank added 45 fF more at ``lg`` than the estimated loads, and the drains of one element's four segments couple by 11 to 22 fF, so switching a base segment also moves the off capacitance of its neighbours. The increments were 1.16 to 1.33 times the estimate for base segments and 0.64 to 0.79 times for band 3 segments.
     - Coil of 22 nH, and every segment sized again from the increments that the ``bank`` bench reads on the extracted core, in two passes. Steps are now 1.77 to 1.92% and the searched codes lie between 1 and 6 at every band and corner.
   * - The kit's 2.3 um cap_cmim drew its TopMetal1 1.26 um wide, below TM1.a (first DRC of the core)
     - The PCell sizes the top plate's metal from the device and does not widen it for a small unit.
     - A TopMetal1 island of 1.9 um on each unit.
   * - Cells placed at the wrong spot by the layout script
     - ``pya.DTrans(x, y)`` with two numbers is read as rotation and mirror, not as a shift.
     - The script passes a ``DVector``.
   * - Via cuts of 0.185 and 0.195 um (V1.a)
     - Every edge was snapped to the grid on its own.
     - The array origin is snapped and the cut size kept exact.
   * - A half unit's middle node shorted to its drain (LVS)
     - The upper unit's Metal5 reached down onto the lower unit's plate.
     - The extension starts 0.42 um above the lower plate.
   * - ``make layout`` wrote no GDS and said nothing
     - KLayout exits 0 when a script raises ``SystemExit`` with a message.
     - The script raises ``RuntimeError``, and the make rule checks that the GDS is not empty.
   * - Fine drains of different elements coupled by 20 to 24 fF in the first array
     - The first placement mixed elements within a column and ran their buses side by side.
     - One element for each pair of columns, tracks alternating on Metal3 and Metal4, and buses grouped by element. Coupling between elements is now at most 9.3 fF.
   * - ``lg`` had 83 fF to ``vss_rf`` in the first drawn core
     - The ``lg`` metal ran over open field beside the array.
     - A low trunk and a spine over the first unit column, now 54.6 fF.
   * - ``logic_smoke`` stopped with a time reversal in the Icarus bridge at ``ff_hot_low`` (1.08 V, 105 C, ``make crossings``)
     - ngspice rejected a time step after the cosimulation had already moved on.
     - A step limit of 1 ns in the bench. It now runs at ``ff_hot_low``, tt and ``ss_cold`` and reads code 5 (``signoff sim benches/crossings.toml logic_smoke --corner ff_hot_low,tt,ss_cold --samples 0``, 2026-12-24).
   * - ``resolve`` made 2 wrong decisions without mismatch at ``ff_hot_low`` and ``ff_wcs_hot`` (``make crossings``, before the detector was resized)
     - The detector step fell to 3.2 mV, because its bias and range were sized at tt only.
     - The detector was sized again for the level range of the four bands' tones (next entries).
   * - The held level drooped 9.6 mV in 200 ns at ``ff_hot`` against a 3% step of about 13 mV, and 7 of 8 samples decided wrong (``resolve`` at ``ff_hot``, first cut)
     - Each hold node kept a clamp device gated by the enable during the search, beside the leakage of its transmission gate, on a hold capacitor of 150 fF.
     - No clamp on the hold nodes and hold capacitors of 0.6 pF, twice the comparator's input. The droop of a level held through seven later codes is 0.8 to 2.0 mV at ``ff_hot`` against steps of 10.8 to 14.3 mV (``signoff sim signoff/phoqlna.toml resolve --corner ff_hot --samples 8``, 2026-12-24).
   * - One trim tone of -26 dBm left 2.6 dB of backoff at ``ss_cold`` band 0 (``p1db``, first cut)
     - Band 0 has about 4 dB more gain than band 3, and the tone was set for band 1.
     - One level for each band (-28.5, -25.5, -25 and -24 dBm), held in one include that the trim, p1db and resolve benches read. The worst backoff at band 0 is now 8.3 dB at ``ss_cold`` (``signoff sim signoff/phoqlna.toml p1db --corner ss_cold,ss_hot,tt,ff_hot --at band=0``, 2026-12-24).
   * - ``resolve`` made 1 wrong decision in each of the 8 samples at ``ss_cold`` (2 in sample 8), where the 3% step at the high end of the level range read -1 to -18 mV (CI run of 2026-12-24, before the switches were widened)
     - At 1.08 V and -40 C the held levels (0.53 to 0.69 V) sit in the middle of the supply, where neither half of a 1 um / 2 um transmission gate is above threshold. The hold node then settles over microseconds, and a level approached from above ends higher than one approached from below.
     - Transmission gates of 2 um / 4 um. With the detector alone, 4 um / 8 um and 8 um / 16 um change the held levels by less than 2 mV, so the gate no longer limits the track. ``resolve`` at ``ss_cold`` now decides every case right, with 3% steps of 12.7 to 19.1 mV (``signoff sim signoff/phoqlna.toml resolve --corner ss_cold --samples 2``, 2026-12-24).
   * - ``resolve`` took 5 to 12 minutes a run on the whole chain, 20300 s of the CI's 32000 s of simulation (CI run of 2026-12-24)
     - 32 operating points, each after a ``reset``, and a 2.4 us transient at 100 ps through the high-Q loop and the extracted core.
     - The levels come from the whole chain by ``alter`` of the pin drivers (no ``reset``), and the transient starts at the stage's output, the stage as its Thevenin source behind its own load device. A run takes about 55 s. On the same 2 samples at ``ss_cold`` the whole-chain transient read steps of 9.4 to 12.1 mV and the new bench 13.1 to 15.7 mV, both with every decision right, so the new bench reads the steps about 3 mV larger than the chain does.
   * - Joining the extracted core's equal parallel fingers into one instance with ``m`` lowered the gain at band 1 by about 6% under the kit's mismatch models (``ss_cold`` sample 1), while it agreed within 1e-5 at tt without mismatch
     - The kit's mismatch library does not treat ``m`` on its transistor as so many separate fingers. The cause was not traced further.
     - The joined netlist was dropped, and the models configuration simulates the extraction as Magic writes it, finger by finger.
   * - The code search ran at the corner's temperature and not at 27 C. At ``ss_cold`` band 1 its gains at 1.2 V read 7.10 to 7.86, where 27 C gives 6.59 to 7.22 (``rf`` at ``ss_cold`` band 1, 2026-12-24)
     - The search set ``option temp=27`` and then took each code by ``alterparam`` and ``reset``. The reset reads the netlist again with the corner's ``.temp``, which undoes the option: ngspice reported -40 C for every analysis of the search.
     - The codes and the supply go through ``alter`` of the pin drivers, with no reset, so the option holds, and ngspice reports 27 C for each of the search's analyses. The searched code at ``ss_cold`` band 1 stays 2, and the run takes 25 s instead of 45 s.
   * - The clean-clone CI run of the present design took 2036 s against its 30 minutes (stop of 2026-12-24)
     - Every code of the AC benches went through a ``reset``, which reads the whole chain again, and the trim transient, the last bench in the row order, ran for about 14 minutes while the other cores were idle.
     - The tune, stability and code search benches take their codes by ``alter``. The transients of trim and resolve and the rf and stability benches use the KLU solver, which makes them a sixth to a third faster with the same figures (``rf`` at tt band 1 and ``stability`` at ``ff_hot`` band 0 agree to every printed digit); the noise bench keeps the default solver, because ngspice 45 has no noise analysis with KLU. The trim transient stops at 2.25 us, 60 ns after its last read.
   * - ``make trim BAND=2`` ran band 1 and labelled the run band 2
     - The trim bench types band 1 (830 MHz) and its tester is built for band 1, and a command bench ignores a band that it never reads.
     - The target was removed, because the trim rows are defined at 830 MHz only.
   * - The first run of the trim logic through the stock OpenROAD flow had 15 DRC errors, all of them density rules (``flow``, 2026-12-24)
     - The flow's DRC target runs the kit's deck with its whole-chip density and 800 um window rules, which a small block without fill cannot meet.
     - The flow script runs the deck with its density rules off, because density is judged on the finished chip. Routing, antenna and every other rule of the deck stay on, with 0 violations.
   * - The first top of the logic flow clashed with the SPICE subcircuit ``trim_logic``, which holds only the search
     - Two views of different contents under one name.
     - The flow's wrapper of the search and the bank decoder is ``trim_digital``.
   * - The model bench's input network deck took 5 to 6 s for its eight operating points
     - The transistor-level bank decoder adds several hundred transistors, and Newton needed about 190 iterations a point with gmin stepping.
     - The deck drives the bank lines at the levels that the decoder RTL gives in Icarus, about 50 iterations a point and 1.6 s.
   * - A hold transient with the tone on for the whole 1.4 us took 21 to 28 s in the model bench
     - The tone sets the time step over the whole hold.
     - A 580 ns detector run with the tone for the square law, and a hold run with the tone off, started by ``.ic`` at the held level (1.1 s and 2.8 s).
   * - A second-order band-pass fitted to the gain from the source missed by up to 40% on the skirts
     - The source-side ``cp`` makes the input network third order.
     - The fit recovers the tapped loop's element values from the complex responses, with a magnitude error below 1%.
   * - The model's least-squares fit dropped the omega squared column and returned a negative capacitance
     - Frequencies in hertz scale that column about 1e19 times above the others.
     - Frequencies are normalised to their mean before the fit.
   * - The comparator offset run found no flip between -4 and +4 mV with a 5 ns strobe in a 10 ns period
     - The StrongARM does not resolve in so short a strobe.
     - The run uses the search's own timing (20 ns period, 10 ns strobe), where it flips between 0 and +0.5 mV at tt.
   * - The logic bench's first peak cases put each test tone at the code's own gain peak, and band 0 with peak code 6 led the other codes by 2.59 mV against the 2.58 mV it needs
     - Band 0's tone is 3 dB lower than the others.
     - The tone sits where the chosen code leads the others by the most, at least 7.3 mV.
   * - The Icarus benches of the search aborted under Icarus 12.0
     - Icarus 12 rejects whole-array literal assignments and aborts on ``fork`` with ``join_any`` inside an automatic task.
     - Element assignments and a bounded wait loop. The benches pass under Icarus 12.0 and 13.0.
   * - Pad HR3 read 21.6 to 24.2 dB at every band at tt, ``ss_cold`` and ``ff_hot`` with the stability bench's ``vss_rf`` return of 0.1 nH (``make package``, 2026-12-24)
     - ``cp`` and the ``vss_rf`` return resonate near 3 f0, and the earlier cut's figure for that return (0.2 nH for 22 to 29 dB) no longer held for the re-centred bank, where 0.2 nH gives 12.0 to 15.5 dB at tt.
     - The datasheet requires a ``vss_rf`` return of at most 0.05 nH, the greatest value of the sweep that keeps pad HR3 at 25 dB and K above 1 at every band at all three corners, and the stability bench's package model uses that return.
   * - ``core_hr3`` gave no value in the CI run of 2026-12-24 (every point: cannot evaluate new parameter value)
     - The code search now alters the pin drivers, and the core bench drove its bank lines from parameters, with no drivers to alter.
     - The core bench has the same pin drivers as the other benches and decodes its lines from them. A decoded sum of comparisons fell just short of a whole count, which turned code 3 into 2 and code 7 into 6, so each sum is compared half a count low; every code now switches its own number of lines.
   * - The model bench stopped on a too small time step in the comparator run at ``ff_hot`` band 3 and 1.32 V, in the copy with the band line fault (CI run of 2026-12-24)
     - The input staircase was a ``floor()`` of time, whose jumps have no breakpoints.
     - A piecewise-linear staircase with 100 ps edges. The same point now runs through.
   * - The band line fault took 394 s of the CI run's 1852 s after every other check, with its 60 model runs two at a time
     - signoff gives each fault an equal share of the cores, and the model bench ran its six decks one after another.
     - The model bench runs its independent decks in pairs (input network beside amplifier, hold beside comparator).
   * - NF at the pin of 4.52 dB at tt band 0 in the reference package, against 3.55 dB at bare pads (``package_noise`` at tt band 0, one bond at a time, 2026-12-24)
     - The rf_in bond and the ``vss_in`` down-bond lie in the loop in series with cp, so cp looks 1.2 to 1.3 times larger and the series source resistance falls by up to 1.6 times. The rf_in bond alone took NF from 3.55 to 4.22 dB, both returns added 0.19 dB and the vss bonds 0.17 dB.
     - Three attempts below. The ``package_nf`` row stays on the pending list.
   * - Package NF, first attempt: cp lowered 10% gave 5.08 to 5.40 dB at ``ss_hot`` (``package_noise`` at ``ss_hot``, 2026-12-24)
     - At band 0 the coil at 105 C gave 38% of the output noise and the three 3 um base switches that are on at code 3 gave 18%, against 32% from the source.
     - Second attempt: the base switches doubled as well.
   * - Package NF, second attempt: cp lowered 10% and the seven base switches doubled gave 4.95 to 5.19 dB at ``ss_hot``, but the bare-pad S11 fell to -8.48 dB at ``ff_cold`` band 1 (``rf``, ``noise``, ``tune`` and the package benches at every corner)
     - At bands 1 to 3 the line 1 switch of the gate bank (16% at band 1) and the coil remain. The lower cp raises R_st at the fast corners, where it already sits above the loop loss, so their match falls short.
     - Third attempt with cp lowered 5%.
   * - Package NF, third attempt: cp lowered 5% with the doubled base switches gave 5.49 dB at ``ss_hot`` band 1, with bare-pad S11 at -9.53 dB and NF at 4.73 dB
     - The bare-pad S11 at the fast corners and the package NF at ``ss_hot`` pull cp in opposite directions, and no value of cp holds both with the band switches as drawn.
     - Kept: cp lowered 7.5% with the doubled base switches, which holds the bare-pad margins (NF 4.65 dB, S11 -8.99 dB) and leaves the package NF at 5.34 dB (CI run of commit a1c5f4a). The row is pending with its best figure of 5.19 dB.
   * - K of 0.979 at 7.4 GHz at ``ff_cold`` band 0 in the reference package (``stability`` at ``ff_cold``, scratch run, 2026-12-24)
     - Port 2 sat between ``rf_out`` and the board's ground, so its 50 ohm returned through the 0.5 nH vss bond while the follower and the mixer capacitance return through vss on chip. With the vdd, vss or return bonds removed in turn, K rose above 2, and with port 2 across the mixer input it is 2.7.
     - Port 2 is placed across the mixer input, from ``rf_out`` to vss on chip, because no load of the product sits between ``rf_out`` and the board. K is now at least 2.72 over all codes, bands and corners.
   * - The band line fault's build failed in a sign-off run with a missing ``/tmp/bondpad_code_pre.py`` (``make netlist layout`` in the fault copy, 2026-12-24)
     - The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and deletes them after loading, so two layout builds at once, as the fault copies run, remove each other's files.
     - Each layout build runs with a temporary folder of its own (``TMPDIR``).
   * - HR3 of 17.0 dB at ``ff_hot`` band 1 with no ``vss_in`` bond and 23.0 dB at band 3 with 0.1 nH, ``vss_rf`` at 0.2 nH (``make package`` at commit 3a7ae4f, 2026-12-24)
     - Seen only where the ``vss_in`` return is shorter than the ``vss_rf`` return, and only at ``ff_hot``; the path that carries the third harmonic there was not isolated.
     - The datasheet asks for a ``vss_in`` bond of at least 0.2 nH, never a direct short to the paddle. The package rows hold both returns equal at 0.2 and at 0.5 nH.
   * - The clean-clone CI run of commit 0b5da68 took 1846 s against its 30 minutes, with the same circuits that ran in 1575 s at commit a1c5f4a (2026-12-25)
     - From zero, Newton's first step on the whole chain drives the PSP devices to nan, so every operating point first failed its direct Newton iterations and then fell back on gmin stepping. The code searches make one operating point a code: by hand at tt on the decks of that run, the rf bench took 19.7 s and 9.6 s without the failed iterations, and the stability bench, mostly its S-parameter sweeps, 17.1 s and 14.4 s. The trim transient also kept every node for 1.2 GB of vectors.
     - The board include sends every whole-chain deck straight to gmin stepping (``noopiter``), with the same figures, and the trim transient keeps only the vectors it reads. The clean-clone run of commit 5a424e1 took 1709 s with the same row figures.
   * - The follower's own row was first set at -2.5 dB, and the follower alone gave -2.6 to -3.6 dB on its schematic (``follower_gain``, 2026-12-25)
     - The limit was written before the block was simulated alone. Body effect and the 0.5 pF load cost more than 2.5 dB.
     - The limit comes from the chain's budget. The least pad gain, 12.9 dB at ``ff_hot`` band 3, was found with a follower of -2.98 dB there, so -4.5 dB leaves the chain 1.4 dB above its 10 dB. The drawn follower gives -2.83 to -4.01 dB.
   * - LVS found an extra net on the drawn follower after its drain plates became 13 Metal2 stripes
     - The ``out`` label's text fell between two stripes.
     - The label sits on the Metal2 over the device's source bar.
   * - The mirror row was first set at 10% and missed at ``ss_cold`` and ``ff_hot`` on both the schematic and the extraction (``bias_mirror``, 2026-12-25)
     - A 0.13 um leg with its drain at the follower's output (0.38 to 0.73 V) against a diode at 0.51 to 0.68 V. A second leg with its drain at the diode's voltage reads within 0.0002%.
     - The limit is 20%, with that reason in the configuration. A diode drawn one finger too wide reads near -50%.
   * - The rf pad drawn with the bond pad PCell's default ring stacked down to Metal3 loaded the pad to 187 fF at tt, over the 155 fF that the chain had assumed (``pad``, 2026-12-25)
     - Magic put 118 fF from the stacked ring to vss.
     - The octagon is drawn on TopMetal2 alone, which is also the kit's technology default. The pad is 115 to 122 fF over the corners.
   * - The rf pad failed the DRC rule Pad.fR_TM2
     - The TopMetal2 tab leaving the pad was 6 um long, under the 7 um exit length.
     - The tab is 9 um long.
   * - LVS of the rf pad reported a port with no label
     - The ESD devices send the cell through the kit's KLayout LVS deck, which reads port names from the text purpose (datatype 25) and not from the pin shapes.
     - Each port of the pad is named on both purposes.
   * - The pad's own netlist was refused with the kit's ``cparasitic`` for the pad metal ("no kit device, resistor or capacitor")
     - The sign-off counts only plain capacitors as wiring in a project's own extraction.
     - Plain capacitors at Magic's values (pad to vss 50.1 fF, pad to vdd 13.8 fF, vdd to vss 46.3 fF), beside the kit's ESD pair. The pad metal alone is 31.7 fF in Magic and 28.4 fF by the kit's area and edge capacitance, as the netlist's comment shows.
   * - The decoupler's single TopMetal2 plate over both MIMs failed Slt.c.TM2
     - A plate 106 um wide needs slits.
     - A comb of 22 um fingers, 6.6 um apart.
   * - The decoupler's impedance at the band targets was rejected as its own row
     - Below its resonance the decoupler raises the on-chip supply impedance over the bond alone (7.2 against 6.0 ohm at 640 MHz), so the figure does not show it doing its job.
     - The row is the supply loop's resonance with the reference package's vdd and vss bonds, held in the gap between band 0 with its fine span and the third harmonic of band 3 less its span (1.15 to 1.79 GHz).
   * - A single 20 by 20 um hold capacitor could not match the detector's hold halves in LVS
     - The kit's LVS setup compares cmim area and perimeter within 1%, so parallel units never match one plate.
     - Each hold capacitor is two 10 by 20 um halves in the schematic too, 40 um more edge or about 0.27% more capacitance on each hold node.
   * - NBL.a on the detector and comparator
     - A single NWell over a row of pmos let the kit's generated nBuLay cut the ntap's own below 1 um.
     - Each device gets its own well outline, joined to its neighbour at the lower height.
   * - With equal levels the drawn detector's hold_b read 3.7 mV above hold_a
     - 2.7 fF between the two hold tracks and unequal coupling to the track controls.
     - Grounded shield tracks around both hold tracks, equal track lengths, shared rows for the a and b controls and grounded TopMetal1 between the hold halves. The residual is 0.1 mV.
   * - The first extracted comparator always decided for in_p (offset beyond 5 mV)
     - Adjacent channel tracks coupled latch_n to win_p (9.7 fF) and drain_n to latch_p (6.9 fF).
     - Grounded shields between every net of the two halves, a gate stub on every input finger and a 0.9 um track pitch.
   * - The drawn comparator did not finish deciding at ``ss_hot`` within a 10 ns strobe
     - Regeneration from a fraction of a millivolt with the extracted latch loads.
     - The search logic holds ``cmp_clk`` high for one 50 MHz cycle, so the comparator benches, the model's comparator bench among them, strobe for 20 ns.
   * - With every leaf drawn the trim transient took 787 s at tt, and its five runs start only after the 40 runs of ``resolve``, so they set the length of CI (``trim`` at tt, 2026-12-25)
     - The drawn follower adds 50 extracted fingers and the comparator 16 to the transient's whole chain, at steps of a thirtieth of a period.
     - Steps of a 24th of a period, which pull the loop 0.6% low instead of 0.4%, a third of a fine step. At tt the stored code (4) and the centre error (0.31%) are the same, the receive gain reads 15.89 dB instead of 16.06 dB, and the run takes 601 s. The resolve levels take their bands by alter with no reset, which gives the same levels in 22 s instead of 30 s.
   * - ``resolve`` made 1 wrong decision at ``ss_cold`` sample 5 with the drawn detector, where the 3% step at the high end read -1.9 mV, and the other samples read 3.4 to 18.3 mV (CI run of 2026-12-25)
     - The held levels at ``ss_cold`` sit near 0.56 V, the middle of the 1.08 V supply, where the 2 um / 4 um transmission gates are barely on, so the track settles slowly and its end depends on each sample's thresholds.
     - Transmission gates of 4 um / 8 um, two fingers each. The same sample then reads 11.5 mV (the extracted netlist of that run with only the gates widened), and the eight samples at ``ss_cold`` read steps of 10.9 to 14.0 mV with every decision right (``signoff sim signoff/phoqlna.toml resolve --corner ss_cold --samples 8``, 2026-12-25). The detector's own step at 80 mV is at least 5.65 mV (``ss_hot``).
   * - ``op_headroom`` gave no value on the drawn follower ("no such device or model name n.xrx.xfollower.xm1")
     - The extraction renumbers the follower's devices, as it does the core's.
     - One-finger replicas at the follower's node voltages, as the core already had. The margins are the same as on the schematic follower, 267 mV at tt and 166 mV at ``ff_hot``.
   * - The clean-clone CI run with every leaf drawn took 2210 s against its 30 minutes (2026-12-25)
     - The trim transients started only at 896 s of the models run, behind 4664 core-seconds of ``resolve``, and the band line fault reran the model's 60 runs at every corner on two workers for 400 s.
     - The band line fault aims at a row of the model's centre at 830 MHz and 1.2 V alone (5 runs), which shares its runs with the locked row. The resolve transient runs with a truncation error tolerance of 12 instead of 7, a quarter faster, with steps within 0.2 mV of the default at ``ss_hot`` and ``ff_hot``. The clean-clone run of commit 1701c5a took 1790 s, with the trim transients starting at 802 s and the faults done in 80 s.
   * - The first mixer paths of 14 um switches, c_bb of 5.8 pF and 35 pF of coupling had a time constant of 0.32 ns at ``ff_cold`` (scratch .ac of the schematic mixer from 33 ohm, lo0 held high, 2026-12-25)
     - The fast corner lowers the switch's on-resistance and the bcs cap corner the capacitors together, and the path's time constant falls below the 0.4 ns that keeps the mixer's own HR3 at 8.3 dB at 640 MHz.
     - Switches of 10 um (66 ohm at tt), c_bb of 6.9 pF and 42 pF of coupling. The same scratch .ac read 0.46 ns at ``ff_cold`` and 0.73 ns at ``ss_cold``, and the ``mixer_tau`` row holds the figure at every corner.
   * - ``in`` of the drawn mixer showed 33 fF to vss in the extracted netlist with one 10 um TopMetal1 spine on each column of coupling units (``phoqlna_mixer`` extraction, 2026-12-25)
     - Magic gives TopMetal1 left uncovered over a MIM plate a capacitance to the substrate, which the Metal5 plate below shields in silicon.
     - The top plates are covered by two TopMetal2 fingers a column, as in the decoupler, and ``in`` then has no capacitance to vss. The c_bb nodes, drawn the old way, still carry 37 to 45 fF of it, 0.6% of c_bb.
   * - Nominal image rejection of 60.5 dB at tt against 76.4 dB once mended (``image_rejection`` at tt without mismatch, 2026-12-25)
     - gate0 carried 0.9 fF less wiring than the other three gate nets, because its bb stub had no neighbour on one side, so its switch turned on a little earlier.
     - A grounded stub between each bb stub and the next gate. The four gate nets now extract at 35.71 to 35.76 fF and the lo nets at 25.95 to 25.99 fF.
   * - A mixer transient of 300 ns took 21 to 31 s a run on the extracted mixer (``image_rejection`` at every corner, 2026-12-25)
     - The extraction makes every finger a device of its own, and the gate drivers of four and two fingers gave 52 devices. The small parasitics of the extracted mixer also hold the step far under its limit at the default charge tolerance.
     - Gate drivers of two and one fingers of the same widths (38 devices), 50 ns of settling instead of 100 ns (the 5 MHz amplitude agrees to six digits), and a charge tolerance of 1e-13 in the receiver's transients (a third shorter, gain moved by 0.01 dB). A run of the image rejection deck now takes 17 to 21 s.
   * - S11 in the reference package read -6.81 dB at ``ss_hot`` band 0 with the rf_in bond at 0.6 nH and ``vss_in`` at 0.5 nH, the top of the range that the datasheet gave it (``signoff sim signoff/phoqlna.toml package_rf --corner ss_hot`` with the bonds set by ``--at``, 2026-12-25)
     - The ``vss_in`` bond is in series with cp like the rf_in bond, and the package S11 row had moved only the rf_in bond. 0.3 nH on ``vss_in`` gives -8.11 dB and 0.4 nH -7.09 dB there.
     - The ``vss_in`` range is narrowed to 0.2 to 0.25 nH, and the S11 row moves both bonds in series with cp to their ends together (0.4 with 0.2 nH, 0.6 with 0.25 nH): -8.64 dB at ``ss_hot`` band 0. The datasheet states the cp path's series inductance over which S11 holds.
   * - The clean-clone CI runs with the mixer took 2466 s (commit d972289) and 2015 s (commit 6c1821e, docs only since, same figures) against their 30 minutes (2026-12-25)
     - The receiver's rows add about 2,700 core-seconds after the trim transients (``mixer`` 1254, ``mixer_swing`` 576, ``mixer_leakage`` 581, ``mixer_chain`` 302), and the mixer's own configuration about 2,000 more in 80 transients of 15 to 25 s with its fault. The trim transients started 1019 s into the models run, behind 8,800 core-seconds of the locked rows ahead of them, and ran for about 870 s instead of 601 s beside the other runs.
     - Not mended. Already in place: the drawn blocks' configurations run at a lower priority than the models run, p1db runs on the KLU solver (20% shorter), and the mixer transients settle for 50 ns instead of 100 ns. A charge tolerance of 1e-13 would take a quarter off ``resolve`` and ``p1db`` (steps 0.13 mV larger, compression point 0.007 dB apart at ``ss_hot`` and ``ss_cold``) but nothing off the trim transient, so the run would stay near 2350 s, and it was not taken.
