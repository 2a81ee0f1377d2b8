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
     - return of both banks, both pads and the core's substrate; joined on the board to the source's ground by a short return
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
   * - coil
     - 22 nH with a Q of 30 at the band centre, between rf_in and lg
   * - load at rf_out
     - 0.5 pF (the mixer input)
   * - reference current
     - 100 uA
   * - trim clock
     - 50 MHz

Package model
-------------

The input loop's current flows through both banks and returns through vss_rf, which must reach the source's ground by a very short path, because cp and that return resonate near three times the band target. The stability rows are judged with 0.5 nH in series with vdd and with vss and 0.05 nH with vss_rf.

.. list-table:: Greatest pin inductance, from the package sweep at tt, ss_cold and ff_hot
   :header-rows: 1

   * - Pin
     - Greatest inductance
     - Worst figures at that inductance
   * - vss_rf
     - 0.05 nH (several parallel down-bonds or a bump to the paddle)
     - pad HR3 26.2 dB, K 1.49, S11 -11.8 dB; at 0.1 nH pad HR3 falls to 21.6 dB
   * - vdd
     - 2 nH, the largest value swept
     - K 1.26, S11 -9.2 dB, pad HR3 25.6 dB
   * - vss
     - 2 nH, the largest value swept
     - K 1.24, S11 -8.7 dB, pad HR3 25.0 dB

The rejection of the third harmonic seen from the source stays at 26 dB or more up to 0.3 nH on vss_rf. The sweep, its figures for every band and its run are in the package sweep page (``make package``).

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

The figures come from ``signoff run signoff/phoqlna.toml -j 8`` inside ``.ci/run`` on a clean clone of commit 9230249, 2026-12-24, over the five corners (tt at 1.2 V and 27 C; ss at 1.08 V and ff at 1.32 V, each at -40 and 105 C) and the four bands. The drawn core is simulated as extracted, and the follower, bias, decoupler, pads, detector, comparator and logic from their schematics. AC figures are read at the code that the search picks at 27 C and 1.2 V: 3 at tt, 1 or 2 at ss and 5 or 6 at ff.

.. list-table::
   :header-rows: 1
   :widths: 34 18 22 26

   * - Figure
     - Limit
     - tt
     - Worst over the corners
   * - gain from the pad to rf_out
     - at least 10 dB
     - 15.8 to 20.5 dB
     - 12.9 dB (ff_hot, band 3)
   * - HR3 at the pads
     - at least 25 dB
     - 34.3 to 39.4 dB
     - 32.9 dB (ff_hot, band 3)
   * - S11
     - at most -8 dB
     - -10.8 to -12.0 dB
     - -9.14 dB (ss_cold, band 0)
   * - noise figure
     - at most 5 dB
     - 3.53 to 3.56 dB
     - 4.96 dB (ss_hot, band 1)
   * - Rollett K, package model, 32 codes
     - above 1
     - at least 1.49
     - 1.42 (ff_cold, band 0)
   * - abs(delta), package model, 32 codes
     - below 1
     - at most 0.57
     - 0.60 (ff_cold, band 1)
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
     - 1.79 to 1.85%
     - 1.92% (ss_cold, band 0)
   * - trim tone backoff from P1dB
     - at least 6 dB
     - 10.7 to 11.2 dB
     - 8.0 dB (ss_cold, band 3)
   * - wrong trim decisions on a 3% step, 8 mismatch samples
     - 0
     - 0
     - 0; least step 7.3 mV, greatest droop over 1.4 us 0.71 mV (ff_hot)
   * - centre after the on-chip trim, 830 MHz
     - at most 3%
     - 1.05%
     - 1.39% (ss_cold)
   * - receive gain after trim
     - at least 10 dB at tt
     - 17.6 dB
     -
   * - model centre after trim, 3 supplies
     - at most 3%
     - 0.98 to 1.29%
     - 1.55% (ff_hot, band 2, 1.08 V)
   * - model pad gain against the extracted chain
     - at most 1 dB
     - 0.05 to 0.13 dB
     - 0.15 dB (ss_hot, band 0, 1.08 V)
   * - trim logic at 50 MHz, routed
     - 0 violations, slack at least 0
     - 0 violations
     - setup 10.7 ns, hold 0.117 ns (fast corner)

The search keeps the code with the largest detected level at the target. The lower codes have a little more peak gain, so the trimmed code can sit one step from the code nearest the target (1.05% after trim against 0.76% at the reset code at tt), within the limit at every corner.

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
     - 12.4% at tt, 11.8% at ff_hot band 0
     - Seven steps of at most 2% reach 14% only if every step is exactly 2% at every corner, while the steps move by 3 to 5% between the slow and fast corners. Three attempts are recorded in the design failures.
   * - noise figure at tt (stretch)
     - at most 3.5 dB
     - 3.53 dB
     - switch and coil loss of the loop
   * - IIP3 (stretch)
     - at least -12 dBm
     - -23.8 dBm
     - the high gate voltage gain of the series resonance compresses the stage early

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

   Layout of the drawn core.
