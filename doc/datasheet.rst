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
   * - vss_rf and vss_in
     - 0.2 nH each, down-bonds to the exposed pad
     - HR3 holds from 0.2 to 0.5 nH on both
   * - iref and the logic pins
     - 1.0 nH
     -

The board must provide the 50 ohm source at the rf_in pin, the coil between the rf_in and lg pins (20.6 nH within 2% with a Q of 30 for the reference package, 22 nH at bare pads), the exposed pad as the ground of the source and the coil, and 100 uA into iref. The coil for the package is shorter than the bare-pad coil by the package's own pull: the lg bond adds 1 nH to the loop, and the rf_in and ``vss_in`` bonds in series with cp raise its effective value. The mixer's 0.5 pF sits on chip at vss. The 8 pF decoupler between vdd and vss resonates with the package's 1.5 nH at 1.45 GHz, damped by 13 ohm, between band 0 and the third harmonic of band 3.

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
     - 15.6 to 21.6 dB
     - 13.4 dB (ff_hot, band 3, 0.2 nH)
   * - HR3 in the pin frame, returns at 0.2 and 0.5 nH
     - at least 25 dB
     - 34.2 to 39.7 dB
     - 34.0 dB (ss_hot, band 2, 0.5 nH)
   * - S11 at the pin, rf_in bond at 0.4 and 0.6 nH
     - at most -8 dB
     - -11.0 to -17.0 dB
     - -9.41 dB (ss_hot, band 0, 0.6 nH)
   * - noise figure at the pin
     - at most 5 dB
     - 3.65 to 3.82 dB
     - 5.34 dB (ss_hot, band 1), unmet
   * - centre after the search, bonds and coil at both ends together
     - at most 3%
     - 0.00 to 1.12%
     - 1.21% (ff_cold, band 1, low ends)
   * - Rollett K, 32 codes, 10 MHz to 20 GHz
     - above 1
     - at least 3.29
     - 2.72 (ff_cold, band 0)
   * - abs(delta), same sweep
     - below 1
     - at most 0.871
     - 0.884 (ss_hot, band 3)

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

The figures come from ``signoff run signoff/phoqlna.toml -j 8`` inside ``.ci/run`` on a clean clone of commit a1c5f4a, 2026-12-24, over the five corners (tt at 1.2 V and 27 C; ss at 1.08 V and ff at 1.32 V, each at -40 and 105 C) and the four bands. The drawn core is simulated as extracted, and the follower, bias, decoupler, pads, detector, comparator and logic from their schematics. The gain, HR3, S11 and noise rows are read at bare pads. AC figures are read at the code that the search picks at 27 C and 1.2 V: 3 at tt, 1 or 2 at ss and 5 or 6 at ff.

.. list-table::
   :header-rows: 1
   :widths: 34 18 22 26

   * - Figure
     - Limit
     - tt
     - Worst over the corners
   * - gain from the pad to rf_out
     - at least 10 dB
     - 15.7 to 20.1 dB
     - 12.9 dB (ff_hot, band 3)
   * - HR3 at the pads
     - at least 25 dB
     - 34.3 to 39.1 dB
     - 32.9 dB (ff_cold, band 3)
   * - S11
     - at most -8 dB
     - -9.5 to -10.8 dB
     - -8.99 dB (ff_cold, band 1)
   * - noise figure
     - at most 5 dB
     - 3.12 to 3.33 dB
     - 4.65 dB (ss_hot, band 3)
   * - Rollett K, reference package, 32 codes
     - above 1
     - at least 3.29
     - 2.72 (ff_cold, band 0)
   * - abs(delta), reference package, 32 codes
     - below 1
     - at most 0.871
     - 0.884 (ss_hot, band 3)
   * - receive power
     - at most 12 mW at tt
     - 7.49 mW
     -
   * - saturation headroom
     - at least 0 mV
     - 267 mV
     - 166 mV (ff_hot)
   * - fine step
     - at most 2%
     - 1.76 to 1.80%
     - 1.85% (ss_cold, band 0)
   * - trim tone backoff from P1dB
     - at least 6 dB
     - 10.6 to 11.3 dB
     - 8.0 dB (ss_cold, band 3)
   * - wrong trim decisions on a 3% step, 8 mismatch samples
     - 0
     - 0
     - 0; least step 5.9 mV (ss_hot), greatest droop over 1.4 us 0.76 mV (ff_hot)
   * - centre after the on-chip trim, 830 MHz
     - at most 3%
     - 1.26%
     - 1.53% (ss_cold)
   * - receive gain after trim
     - at least 10 dB at tt
     - 17.4 dB
     -
   * - model centre after trim, 3 supplies
     - at most 3%
     - 1.17 to 1.47%
     - 1.47% (tt, band 3, 1.32 V)
   * - model pad gain against the extracted chain
     - at most 1 dB
     - 0.04 to 0.09 dB
     - 0.10 dB (ss_hot, band 0, 1.08 V)
   * - trim logic at 50 MHz, routed
     - 0 violations, slack at least 0
     - 0 violations
     - setup 10.7 ns, hold 0.117 ns (fast corner)

The search keeps the code with the largest detected level at the target. The lower codes have a little more peak gain, so the trimmed code can sit one step from the code nearest the target (1.26% after trim against 0.51% at the reset code at tt), within the limit at every corner.

The noise figure stays 0.35 dB inside its limit and S11 0.99 dB inside its limit at the worst corner, against margins of 0.3 dB and 1 dB aimed for.

Unmet rows
----------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Best figure
     - Reason
   * - fine span
     - at least 14%
     - 11.9 to 12.3% at tt, 11.3% at ff_hot band 0
     - Seven steps of at most 2% reach 14% only if every step is exactly 2% at every corner, while the steps move by 3 to 5% between the slow and fast corners. Three attempts are recorded in the design failures.
   * - package noise figure (the project's own row)
     - at most 5 dB
     - 5.34 dB at ss_hot band 1; 5.19 dB in the second of three attempts
     - The rf_in and ``vss_in`` bonds in series with cp lower the series source resistance by 1.3 to 1.6 times. Raising it again with a smaller cp costs the bare-pad S11 at the fast corners. Three attempts are recorded in the design failures.
   * - IIP3 (stretch)
     - at least -12 dBm
     - -23.8 dBm
     - the high gate voltage gain of the series resonance compresses the stage early

The stretch noise figure at tt (at most 3.5 dB) is now met, at 3.12 to 3.33 dB.

Plots
-----

The plots are generated by scripts/plots.py (``make plots``) from the sign-off run named under Results, with the trim bench's netlist at tt: the drawn core as extracted and the other cells from their schematics.

.. figure:: plots/fine_codes.png

   Gain from the 50 ohm source at the eight fine codes of each band, tt. The dotted line is the band target.

.. figure:: plots/trimmed.png

   Pad gain, S11 and noise figure at the code that the search picks at each band, tt.

.. figure:: plots/trim_transient.png

   The macro trimming itself at 830 MHz, tt: fine code, the two held levels and the comparator's strobe and decision, and the tester's store.

.. figure:: core_layout.png

   Layout of the drawn core: the cp bank on its ``vss_in`` rail at the left, the gate band lines, the fine array and the stage on the ``vss_rf`` rail.
