phoqlna datasheet
=================

phoqlna is a hard-macro low-noise amplifier on IHP SG13G2 for a sub-GHz receiver with a hard-switching mixer. It covers four bands (1070, 830, 710 and 640 MHz) with one off-chip coil. The input is a high-Q series resonance whose tapped cap_cmim bank steps the 50 ohm source down to a few ohms, which gives a high gate voltage gain and a deep rejection of the third LO harmonic. Two band bits select the band and three fine bits centre it, either from a stored code or from the on-chip trim, which finds the strongest of the eight fine codes with an envelope detector, a StrongARM comparator and a search in synthesised logic. A cascode stage and a source follower drive the mixer input.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 30 40

   * - Pin
     - Direction
     - Level
     - Function
   * - rf_in
     - analog
     - 0 V dc
     - RF pad, source side of the input loop
   * - lg
     - analog
     - 0 V dc
     - coil pad, gate side of the input loop
   * - rf_out
     - analog out
     - about 0.55 V dc
     - follower output to the mixer input
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - stage, follower, trim circuits and logic
   * - vss
     - ground
     - 0 V
     - return of vdd
   * - vss_rf
     - ground
     - 0 V
     - return of the gate bank, both pads and the core's substrate, a down-bond to the exposed pad
   * - vss_in
     - ground
     - 0 V
     - return of the cp bank, a down-bond to the exposed pad beside rf_in
   * - iref
     - analog in
     - 100 uA into the pin
     - bias reference
   * - band0, band1
     - in
     - CMOS at vdd
     - band select, 0 for 1070 MHz to 3 for 640 MHz
   * - fine0 to fine2
     - in
     - CMOS at vdd
     - stored fine code; 4 on a part that is not yet trimmed
   * - clk
     - in
     - CMOS at vdd
     - trim clock, 50 MHz
   * - rst_n
     - in
     - CMOS at vdd
     - asynchronous reset of the trim logic, active low
   * - trim_start
     - in
     - CMOS at vdd
     - a rising edge starts a search
   * - trim_code0 to trim_code2
     - out
     - CMOS at vdd
     - strongest fine code of the last search
   * - done
     - out
     - CMOS at vdd
     - high from the end of a search until the next start

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Condition
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 105 C
   * - source
     - 50 ohm
   * - coil at bare pads
     - 22 nH with a Q of 30 at the band centre, between rf_in and lg
   * - coil in the reference package
     - 20.6 nH within 2%, Q of 30, between the rf_in and lg pins
   * - load at rf_out
     - 0.5 pF (the mixer input)
   * - reference current
     - 100 uA
   * - trim clock
     - 50 MHz

Package
-------

The specification's rows hold at bare pads with ideal grounds. The macro is also specified in a reference package, in which every pin has a bond wire. The input loop has a split return: the cp bank returns through ``vss_in``, the gate bank and the core's substrate through ``vss_rf``, and the stage and every other block through vss. The source's own current at 3 f0 then flows in ``vss_in`` and never under the gate's reference, so HR3 holds with ordinary down-bonds.

.. list-table:: Reference package
   :header-rows: 1

   * - Pin
     - Bond inductance
     - Range held by the package rows
   * - rf_in
     - 0.5 nH, two wires
     - 0.4 to 0.6 nH
   * - lg
     - 1.0 nH, in series with the coil
     - 0.8 to 1.2 nH
   * - vdd
     - 1.0 nH
     -
   * - vss
     - 0.5 nH, two wires
     -
   * - vss_rf
     - 0.2 nH, a down-bond to the exposed pad
     - HR3 holds from 0.2 to 0.5 nH
   * - vss_in
     - 0.2 nH, a down-bond to the exposed pad
     - 0.2 to 0.25 nH, where S11 holds; HR3 holds from 0.2 to 0.5 nH
   * - iref and the logic pins
     - 1.0 nH
     -

The board must provide the 50 ohm source at the rf_in pin, the coil between the rf_in and lg pins (20.6 nH within 2% with a Q of 30 for the reference package, 22 nH at bare pads), the exposed pad as the ground of the source and the coil, and 100 uA into iref. The coil for the package is shorter than the bare-pad coil by the package's own pull: the lg bond adds 1 nH to the loop, and the rf_in and ``vss_in`` bonds in series with cp raise its effective value. The mixer's 0.5 pF sits on chip at vss. The 8 pF decoupler between vdd and vss resonates with the package's 1.5 nH at 1.45 GHz, damped by 13 ohm, between band 0 and the third harmonic of band 3.

The rf_in and ``vss_in`` bonds are both in series with cp, and S11 holds for 0.6 to 0.85 nH of series inductance in that path (the rf_in bond plus the ``vss_in`` bond) with ``vss_rf`` at 0.2 nH. The ``vss_in`` bond is therefore held to 0.2 to 0.25 nH, narrower than the 0.5 nH up to which HR3 holds: with the rf_in bond at 0.6 nH, 0.3 nH on ``vss_in`` gives -8.11 dB and 0.5 nH -6.81 dB at ``ss_hot`` band 0 (``signoff sim signoff/phoqlna.toml package_rf --corner ss_hot`` with the bonds set by ``--at``, 2026-12-25).

The package rows read the pin frame, v(rf_out) over the board side of the rf_in bond, at the code that the search finds in the package. The figures below come from the same CI run as the Results.

.. list-table:: Package rows
   :header-rows: 1
   :widths: 34 18 22 26

   * - Figure
     - Limit
     - tt
     - Worst over the corners
   * - gain from the rf_in pin, returns at 0.2 and 0.5 nH
     - at least 10 dB
     - 14.6 to 20.8 dB
     - 13.6 dB (ff_hot, band 3, 0.2 nH)
   * - HR3 in the pin frame, returns at 0.2 and 0.5 nH
     - at least 25 dB
     - 34.6 to 39.5 dB
     - 33.3 dB (ss_hot, band 3, 0.5 nH)
   * - S11 at the pin, rf_in with ``vss_in`` bond at 0.4 with 0.2 nH and at 0.6 with 0.25 nH
     - at most -8 dB
     - -9.91 to -39.2 dB
     - -8.64 dB (ss_hot, band 0, 0.6 with 0.25 nH)
   * - noise figure at the pin
     - at most 5 dB
     - 3.69 to 3.86 dB
     - 5.33 dB (ss_hot, band 1), unmet
   * - centre after the search (peak of the gain from the 50 ohm source), bonds and coil at both ends together
     - at most 3%
     - 0.01 to 1.22%
     - 1.29% (ff_cold, band 0, low ends)
   * - Rollett K, 32 codes, 10 MHz to 20 GHz
     - above 1
     - at least 3.53
     - 2.91 (ff_cold, band 0)
   * - abs(delta), same sweep
     - below 1
     - at most 0.871
     - 0.883 (ss_hot, band 2)

The specification's stability rows are judged in the reference package, with port 1 at the rf_in pin and port 2 across the mixer input, from rf_out to vss on chip. ``make package`` sweeps the bond of each pin in turn with the others at the reference package, and its page gives the greatest inductance of each pin that keeps HR3 and K at every band. Its run at commit 3a7ae4f (2026-12-24, tt, ``ss_cold`` and ``ff_hot``) gives 1 nH for rf_in and ``vss_rf``, 1 nH for ``vss_in`` from 0.2 nH up, 2 nH for lg and vdd, and 1 nH for vss (1.5 nH at tt). It also finds a lower bound on ``vss_in``: at ``ff_hot``, with ``vss_rf`` at 0.2 nH, HR3 falls to 23.0 dB at band 3 with 0.1 nH on ``vss_in`` and to 17.0 dB at band 1 with none. The ``vss_in`` return is therefore a bond wire of at least 0.2 nH, never a direct short to the paddle.

Trim procedure
--------------

A part is trimmed once at 27 C and 1.2 V for each band it will use, and its code is stored off the macro. The sequence is that of the production tester in benches/trim_tester.sv:

#. Hold rst_n low for at least one clk cycle and release it. The logic leaves reset two clk cycles later.
#. Set band0 and band1, and apply the band's trim tone from the 50 ohm source (table below).
#. Raise trim_start. Its edge is synchronised in two clk cycles, and holding it high does not start a second search.
#. done falls. The detector is enabled and settles for 10 cycles, then each fine code in turn from 0 to 7 is held for 10 cycles: seven of tracking on one of the two sample capacitors, one idle, one comparator strobe and one decision.
#. done rises about 1.85 us after the edge, and trim_code holds the strongest code. Store it, drive fine0 to fine2 with it, and remove the tone.

During a search the bank follows the search's code and the fine pins are ignored. trim_code and done hold their values until the next start.

.. list-table:: Trim tone for each band, available power of the 50 ohm source
   :header-rows: 1

   * - Band
     - Target
     - Tone
   * - 0
     - 1070 MHz
     - -28.5 dBm
   * - 1
     - 830 MHz
     - -25.5 dBm
   * - 2
     - 710 MHz
     - -25 dBm
   * - 3
     - 640 MHz
     - -24 dBm

Each tone sits at least 6 dB below the band's input 1 dB compression point at every corner (row trim_tone_backoff), and the detector and comparator decide a 3% step of its level right at every corner (row resolve).

.. list-table:: Trim timing at 50 MHz
   :header-rows: 1

   * - Step
     - Cycles
     - Time
   * - start synchroniser
     - 2
     - 40 ns
   * - detector settling
     - 10
     - 200 ns
   * - each fine code
     - 10
     - 200 ns
   * - whole search, start edge to done
     - 92
     - 1.85 us

Results
-------

The figures come from ``signoff run signoff/phoqlna.toml -j 8`` inside ``.ci/run`` on a clean clone of commit d972289, 2026-12-25, over the five corners (tt at 1.2 V and 27 C; ss at 1.08 V and ff at 1.32 V, each at -40 and 105 C) and the four bands. Every analog block is simulated as extracted, and the bank decoder and pin buffers from the kit's transistor netlists of its standard cells. The gain, HR3, S11 and noise rows are read at bare pads. AC figures are read at the code that the search picks at 27 C and 1.2 V: 4 at tt, 2 at ss (4 at band 0) and 5 or 6 at ff.

.. list-table::
   :header-rows: 1
   :widths: 34 18 22 26

   * - Figure
     - Limit
     - tt
     - Worst over the corners
   * - gain from the pad to rf_out
     - at least 10 dB
     - 14.1 to 19.4 dB
     - 13.1 dB (ff_hot, band 3)
   * - HR3 at the pads
     - at least 25 dB
     - 33.1 to 38.7 dB
     - 33.1 dB (tt, band 3)
   * - S11
     - at most -8 dB
     - -12.6 to -15.3 dB
     - -8.82 dB (ff_cold, band 3)
   * - noise figure
     - at most 5 dB
     - 3.16 to 3.35 dB
     - 4.72 dB (ss_hot, band 3)
   * - Rollett K, reference package, 32 codes
     - above 1
     - at least 3.53
     - 2.91 (ff_cold, band 0)
   * - abs(delta), reference package, 32 codes
     - below 1
     - at most 0.871
     - 0.883 (ss_hot, band 2)
   * - receive power
     - at most 12 mW at tt
     - 7.49 mW
     -
   * - saturation headroom
     - at least 0 mV
     - 267 mV
     - 166 mV (ff_hot)
   * - fine step, share of the band target
     - at most 2%
     - 1.80 to 1.86%
     - 1.97% (ss_cold, band 0)
   * - trim tone backoff from P1dB
     - at least 6 dB
     - 11.0 to 11.6 dB
     - 8.0 dB (ss_cold, band 1)
   * - wrong trim decisions on a 3% step, 8 mismatch samples
     - 0
     - 0
     - 0; least step 5.4 mV (ss_hot), greatest droop over 1.4 us 0.38 mV (ff_hot)
   * - centre after the on-chip trim (peak of the gain from the 50 ohm source), 830 MHz
     - at most 3%
     - 0.31%
     - 2.03% (ff_cold)
   * - receive gain after trim
     - at least 10 dB at tt
     - 15.9 dB
     -
   * - model centre after trim (peak of the gain from the 50 ohm source), 3 supplies
     - at most 3%
     - 0.09 to 0.95%
     - 1.37% (ss_hot, band 3, 1.08 V)
   * - model pad gain against the extracted chain
     - at most 1 dB
     - 0.04 to 0.09 dB
     - 0.12 dB (ss_hot, band 0, 1.08 V)
   * - trim logic at 50 MHz, routed
     - 0 violations, slack at least 0
     - 0 violations
     - setup 10.7 ns, hold 0.117 ns (fast corner)

The gain from the pad peaks below the band target, where the coil resonates with the gate bank alone; the trim centres the gain from the 50 ohm source.

The search keeps the code with the largest detected level at the target. The lower codes have a little more peak gain, so the trimmed code can sit one step from the code nearest the target. The transient steps at a 24th of a period also pull the loop 0.6% low, and at the fast corners the trim stores code 5 where the .ac search finds 6 (1.95 to 2.03% after trim), within the limit at every corner.

The noise figure stays 0.28 dB inside its limit and S11 0.82 dB inside its limit at the worst corner, against margins of 0.3 dB and 1 dB aimed for, so both fall short of those aims.

Unmet rows
----------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Best figure
     - Reason
   * - fine span, share of the band target
     - at least 14%
     - 12.5% at tt, 11.7% at ff_hot band 0
     - Seven steps of at most 2% reach 14% only if every step is exactly 2% at every corner, while the steps move by 3 to 5% between the slow and fast corners. The sign-off reports the row as unmet and recorded out of reach, with the record of each of its three attempts in doc/attempts.
   * - package noise figure (the project's own row)
     - at most 5 dB
     - 5.33 dB at ss_hot band 1; 5.19 dB in the second of three attempts
     - The rf_in and ``vss_in`` bonds in series with cp lower the series source resistance by 1.3 to 1.6 times. Raising it again with a smaller cp costs the bare-pad S11 at the fast corners. Three attempts are recorded in the design failures.
   * - IIP3 (stretch)
     - at least -12 dBm
     - -23.4 dBm
     - the high gate voltage gain of the series resonance compresses the stage early
   * - CI wall time (the project's aim)
     - at most 30 minutes on 8 cores
     - 2015 to 2466 s in two clean-clone runs
     - The mixer's own configuration and the receiver's rows add about 4,700 core-seconds to a run that took 1459 to 1790 s before. The design failures give the breakdown.

The stretch noise figure at tt (at most 3.5 dB) is met, at 3.16 to 3.35 dB.

Passive mixer
-------------

The receiver that the macro serves downconverts ``rf_out`` in a hard-switching passive mixer, ``mixer``, a drawn block outside the macro's boundary. spice/receiver.sp joins the two at ``rf_out``, and the macro keeps its specified 0.5 pF load. The coupling capacitor of 42 pF takes ``rf_out`` to ``mix_in``, which 41 kohm of rppd holds at vss, so the four NMOS switches of 10 um see the whole supply as gate drive. Each switch connects ``mix_in`` to its baseband node for a quarter of the LO period, in the order I+, Q+, I-, Q-, and each baseband node integrates on its own 6.9 pF cap_cmim. Each LO pin drives its switch through two inverters, all four alike.

.. list-table:: Mixer pins
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - in
     - analog
     - RF input, joined to the macro's ``rf_out``
   * - lo0 to lo3
     - in
     - LO phases I+, Q+, I-, Q-, CMOS at vdd
   * - bb_ip, bb_qp, bb_in, bb_qn
     - analog
     - baseband outputs, at vss dc
   * - vdd, vss
     - supply
     - LO buffers' supply and the switches' return

The coupling was chosen over a lower follower output level, which would have moved every row of the macro. Its six 68 um units take 27,700 um2 of the mixer's 60,125 um2, and the eight 48 um units of c_bb another 18,400 um2. Each path charges through the follower's output resistance (33 to 37 ohm), its switch and the coupling in series with c_bb, with a time constant of 0.47 to 0.90 ns over the corners. The mixer then integrates over its window instead of sampling, and its baseband pole lies at 44 to 85 MHz.

.. list-table:: LO drive and load assumed by the rows
   :header-rows: 1

   * - Quantity
     - Condition
   * - LO phases
     - 0 to vdd, each high for a quarter period, 30 ps edges, through 100 ohm into each lo pin, at the band centre
   * - lo pin load
     - 26 fF of wiring and one inverter's input (extracted)
   * - next stage
     - 1 pF and 20 kohm to vss at each baseband node
   * - LO buffer supply power
     - 0.54 mW at 1070 MHz and tt (a scratch run of the image rejection deck, mismatch sample 6, 2026-12-25)

The trim runs with the LO stopped, all four phases low. Every switch is then open, and the mixer loads ``rf_out`` with 0.30 pF and 26 uS from 640 to 1070 MHz (an .ac of the extracted mixer at tt, 2026-12-25), lighter than the 0.5 pF that the trim rows use. In receive mode the LO runs, the detector is disabled and the comparator idles.

The receiver's rows are the project's own. They come from the same CI run as the Results, on the extracted chain with the drawn mixer, with the LO drive and load above. Every row but the agreement row is composed: the chain's .ac at the searched code gives the stage's output at each tone, and a transient of the drawn follower and mixer alone, fed from the stage's Thevenin source, gives the baseband by ngspice's Fourier analysis over 200 ns, one tone a run. The agreement row runs one transient of the whole chain with the LO running.

.. list-table:: Receiver rows
   :header-rows: 1
   :widths: 34 18 22 26

   * - Figure
     - Limit
     - tt
     - Worst over the corners
   * - gain from the rf_in pad to the differential I output, tone at f_LO + 5 MHz
     - at least 13 dB
     - 18.3 to 23.7 dB
     - 17.2 dB (ff_hot, band 3)
   * - that gain less the gain for a tone at 3 f_LO + 5 MHz
     - at least 34 dB
     - 40.2 to 44.9 dB
     - 39.0 dB (ss_cold, band 3)
   * - pad gain into 0.5 pF less pad gain into the running mixer
     - at most 1 dB
     - 0.52 to 0.57 dB
     - 0.65 dB (ff_cold, band 3)
   * - path time constant
     - at least 0.4 ns
     - 0.62 ns
     - 0.47 ns (ff_cold)
   * - rf_out amplitude at 1 dB of compression of the follower and mixer (tt and ss_cold)
     - at least 250 mV
     - at least 428 mV
     - 343 mV (ss_cold, band 0)
   * - power at f_LO into the 50 ohm source, tones off, band 0, 8 mismatch samples
     - at most -60 dBm
     - -158.7 dBm
     - -156.9 dBm (ss_hot); -165.4 dBm at 4 f_LO
   * - whole-chain transient against the composed bench, tt, band 1
     - within 0.5 dB
     - -0.13 dB
     -
   * - image rejection of the mixer alone, 1070 MHz + 5 MHz from 33 ohm, 8 mismatch samples (phoqlna_mixer)
     - at least 30 dB
     - 43.3 dB
     - 38.6 dB (ss_cold)

At tt the gain of the follower and mixer falls by only 0.73 to 0.80 dB at the highest level run (430 mV at ``rf_out``), so that swing is a lower bound. The LNA's own ``rf_out`` at its input 1 dB compression point is 309 to 347 mV at tt and 247 to 276 mV at ``ss_cold``, below the mixer's swing at both corners. ``make mixer`` runs the whole-chain transient at every band and corner, and its run at commit 49969e2 (2026-12-25, doc/mixer.rst) gives 17.12 to 23.4 dB, within 0.27 dB of the composed bench at every point.

.. figure:: plots/baseband_spectrum.png

   Differential I output of the receiver at 830 MHz and tt for a tone 5 MHz above f_LO and for one 5 MHz above 3 f_LO, each scaled to a volt at the rf_in pad, from the composed bench's tone runs at the searched code. The bins are 5 MHz apart, one period of the 5 MHz output.

.. figure:: mixer_layout.png

   The drawn mixer, 211 by 285 um. The coupling units are below, the c_bb units above in common centroid (D C B A over A B C D), and between them one row of the buffers and switch halves, A B C D D C B A about the centre with a dummy at each end.

Plots
-----

The plots are generated by scripts/plots.py (``make plots``) from the sign-off run named under Results, with the trim bench's netlist at tt: every analog block as extracted. The receiver's baseband spectrum under Passive mixer reruns the same run's two tone decks of the mixer bench at tt and band 1 and keeps their waveforms.

.. figure:: plots/fine_codes.png

   Gain from the 50 ohm source at the eight fine codes of each band, tt. The dotted line is the band target.

.. figure:: plots/trimmed.png

   Pad gain, S11 and noise figure at the code that the search picks at each band, tt.

.. figure:: plots/trim_transient.png

   The macro trimming itself at 830 MHz, tt: fine code, the two held levels and the comparator's strobe and decision, and the tester's store.

Layout
------

Every analog block is drawn on the kit's PCells by one KLayout script in layout/, extracted by Magic through the sign-off, and judged alone by its own configuration of kind analog at the five corners. The models configuration simulates all of them as extracted. The rf pad's netlist is the project's own (cells/rf_pad_extracted.spice), because Magic extracts no ESD device. It holds the kit's two ESD devices and the pad's wiring capacitance at Magic's values. core.spice is the core's netlist for LVS and carries no junction areas or wiring; band 0 reaches its target only with the drawn core's capacitance, so the core is simulated as extracted, as every figure here is.

.. list-table::
   :header-rows: 1
   :widths: 12 12 38 38

   * - Cell
     - Area
     - Matching and layout
     - Own row
   * - core
     - 60350 um2
     - Matched unit capacitors of both banks, each switch under its plate, the cascode stage on the ``vss_rf`` rail
     - ``core_hr3``: HR3 of the core alone from the pad to the cascode output, at least 25 dB
   * - follower
     - 3383 um2
     - Device and tail each 25 unit fingers of 4 by 0.13 um, the bias diode's finger, with a dummy at each end; the tail's drains rise on 13 Metal2 stripes to ``out``
     - ``follower_gain``: gain from the stage's output source into 0.5 pF at the band centres, at least -4.5 dB
   * - bias
     - 3156 um2
     - The 4 by 0.13 um diode finger between two dummies, under its 52 by 52 um cap_cmim
     - ``bias_mirror_error``: a follower tail leg on the drawn diode fed 100 uA, against 2.5 mA, within 20%
   * - decap
     - 6866 um2
     - Two 51.6 by 51.6 um cap_cmim on one Metal5 plate, a TopMetal2 comb for vdd, the 28 by 1.2 um rppd under the gap
     - ``supply_resonance``: the supply loop with the reference package's vdd and vss bonds, 1.15 to 1.79 GHz
   * - rf_pad
     - 9126 um2
     - The kit's 80 um octagon on TopMetal2 alone, the diodevdd_2kv and diodevss_2kv pair beside it on a Metal3 bus
     - ``pad_cap``: pad capacitance at 830 MHz at 0 V, at most 140 fF
   * - detector
     - 10312 um2
     - Hold capacitors in halves a b b a between grounded TopMetal1, the rectifier between dummies, each track gate under its halves, the coupling capacitor's bottom plate on ``rf_out``
     - ``detector_step``: least held-level difference for a 3% step either way at 80 mV peak, the lowest trim level, at least 5 mV
   * - strongarm
     - 4194 um2
     - Input pair of 16 fingers in a b b a a b b a between dummies, the latch and reset devices mirrored about the pair's centre, every p and n net between grounded shields
     - ``strongarm_offset``: three sigma of the input offset over 10 fixed-seed samples a corner, within 4 mV
   * - mixer
     - 60125 um2
     - Buffers and switch halves in one row, A B C D D C B A about the centre between dummies, lo and gate tracks of equal metal between grounded shields, c_bb units D C B A over A B C D, six coupling units on one Metal5 plate under TopMetal2 fingers
     - ``image_rejection``: I/Q image rejection at 1070 MHz + 5 MHz from 33 ohm, worst of 8 fixed-seed samples a corner, at least 30 dB

The rows of the drawn blocks come from the same CI run, each from its own configuration at the five corners. Every configuration ended SIGNOFF PASS with zero DRC errors and an LVS match.

.. list-table::
   :header-rows: 1
   :widths: 30 18 22 30

   * - Row
     - Limit
     - tt
     - Worst over the corners
   * - ``core_hr3``
     - at least 25 dB
     - 32.4 to 36.9 dB
     - 32.4 dB (tt, band 3)
   * - ``follower_gain``
     - at least -4.5 dB
     - -3.06 to -3.79 dB
     - -4.01 dB (ff_hot, band 0)
   * - ``bias_mirror_error``
     - within 20%
     - -2.9%
     - -14.7% (ss_cold)
   * - ``supply_resonance``
     - 1.15 to 1.79 GHz
     - 1.457 GHz
     - 1.390 GHz (ss_hot)
   * - ``pad_cap``
     - at most 140 fF
     - 118.6 fF
     - 122.4 fF (ss_hot)
   * - ``detector_step``
     - at least 5 mV
     - 7.73 mV
     - 5.65 mV (ss_hot)
   * - ``strongarm_offset``
     - within 4 mV
     - -1.81 to +2.71 mV
     - +3.28 mV (ff_hot)
   * - ``image_rejection`` (mixer)
     - at least 30 dB
     - 43.3 dB
     - 38.6 dB (ss_cold)

The mirror's spread comes from the leg's drain, which sits at the follower's output (0.38 to 0.73 V) while the diode sits at 0.51 to 0.68 V. The comparator's band moves by up to 1 mV when the extracted devices are numbered afresh, because its ten samples are drawn anew. A run of 30 samples at tt by ``signoff sim`` on its configuration, outside CI on 2026-12-25, gave a sigma of 0.82 mV. ``make rules`` finds no wide-metal spacing violation on any drawn block and no N+ area farther than 12.9 um from a substrate tie.

.. figure:: core_layout.png

   The drawn core: the cp bank on its ``vss_in`` rail at the left, the gate band lines, the fine array and the stage on the ``vss_rf`` rail.

.. figure:: follower_layout.png

   Follower: the tail on the substrate-tie row, the device above it, the coupling capacitor on top and the 80 um gate feed at the left.

.. figure:: bias_layout.png

   Bias mirror: the diode between its dummies under the 52 um cap_cmim.

.. figure:: decap_layout.png

   Decoupler: the two cap_cmim under the vdd comb, the damping rppd in the gap and the vss rail with its ties below.

.. figure:: rf_pad_layout.png

   RF pad: the 80 um octagon and the ESD pair on the pad's Metal3 bus, vdd and vss on the right.

.. figure:: detector_layout.png

   Detector: the device row under its shielded channel, with the coupling, hold and filter capacitors above and the rppd pieces (not drawn in the picture) below.

.. figure:: strongarm_layout.png

   StrongARM comparator: the input pair at the centre of the row, the latch halves mirrored on either side.
