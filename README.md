# phoqlna

phoqlna is a hard-macro low-noise amplifier for a sub-GHz software-defined receiver on IHP SG13G2. It covers four bands (640, 710, 830 and 1070 MHz) with one off-chip 22 nH coil and rejects the third LO harmonic ahead of a hard-switching mixer. The input is a high-Q series resonance. A cap_cmim bank taps the 50 ohm source down to about 6 to 7 ohm in series, so the loop Q and the gate voltage gain are high and the response at 3 f0 falls far down the resonance. Two band bits and three fine bits switch the bank through sg13_lv NMOS switches. A cascode common-source stage with an rppd load and a source follower drive the mixer input (0.5 pF). An on-chip trim centres the resonance: a square-law envelope detector with two ping-pong sample capacitors, a StrongARM comparator and a SystemVerilog search over the eight fine codes.

## Block diagram

```
 50 ohm --- rf_in pad ---+--- 22 nH coil (off chip) ---+--- lg pad
 source                  |                              |
                     cp bank                       gate bank ---- dc block ---- common source + cascode --- follower --- rf_out
                  (band lines)               (band lines, 7 fine elements)       |  rppd load             |          (mixer, 0.5 pF)
                     vss_in                      vss_rf                          |  sources on vss        |
                                                     ^                         rppd gate feed            detector --- comparator
                                band[1:0] ---- bank_decode (kit cells)         from the bias mirror      (a and b)       |
                                fine_code[2:0] --+                                                                      v
                                                 +------------------------------ trim_search (SystemVerilog) <-- cmp_out
                                fine[2:0], clk, rst_n, trim_start ----------------^    trim_code[2:0], done
```
The drawn core (`core`) holds both banks, their switches and the cascode stage with its dc block and gate feed. A damped 8 pF decoupler sits between vdd and vss beside it. The input loop has a split return. The cp bank returns through its own pin `vss_in`, the gate bank and the core's substrate through `vss_rf`, and the stage through `vss`, so the source's own current at 3 f0 never flows under the gate's reference.

## Ports

| port | direction | meaning |
|---|---|---|
| rf_in | analog | RF pad, source side of the loop (cp bank) |
| lg | analog | coil pad, gate side of the loop (gate bank, dc block) |
| rf_out | analog | follower output to the mixer input |
| vdd, vss | supply | 1.08 to 1.32 V; vss is the return of the stage, follower, trim circuits and logic |
| vss_rf | ground | return of the gate bank, both pads and the core's substrate |
| vss_in | ground | return of the cp bank, beside rf_in |
| iref | analog in | 100 uA reference current |
| band0, band1 | in | band select, 0 = 1070 MHz to 3 = 640 MHz |
| fine0 to fine2 | in | stored fine code, 4 before a part is trimmed |
| clk, rst_n, trim_start | in | 50 MHz trim clock, asynchronous reset, search start on a rising edge |
| trim_code0 to trim_code2, done | out | best code, held with done until the next start |

## Results

The figures below come from `signoff run signoff/phoqlna.toml -j 8` inside `.ci/run` on a clean clone of commit a1c5f4a, 2026-12-24, over the five corners of the locked limits (tt at 1.2 V and 27 C; ss at 1.08 V and ff at 1.32 V, each at -40 and 105 C). The drawn core (both banks, their switches and the cascode stage) is simulated as extracted by the sign-off; the follower, bias, decoupler, pads, detector, comparator and logic are schematic leaves. The band is the worst one for each figure. The specification's gain, HR3, S11 and NF rows are read at bare pads with ideal grounds, and its stability rows in the reference package (see Package). AC figures are read at the fine code that the code search picks at 27 C and 1.2 V of each process corner. That code is 3 at every band at tt, 1 or 2 at the slow corners and 5 or 6 at the fast ones, so it lies between 1 and 6 at every band and corner.

| row | limit | tt | worst over the corners | netlist | status |
|---|---|---|---|---|---|
| gain from the pad | at least 10 dB | 15.7 to 20.1 dB | 12.9 dB (ff_hot, band 3) | extracted core | met |
| hr3 | at least 25 dB | 34.3 to 39.1 dB | 32.9 dB (ff_cold, band 3) | extracted core | met |
| s11 | at most -8 dB | -9.5 to -10.8 dB | -8.99 dB (ff_cold, band 1) | extracted core | met |
| nf | at most 5.0 dB | 3.12 to 3.33 dB | 4.65 dB (ss_hot, band 3) | extracted core | met |
| nf at tt (stretch) | at most 3.5 dB | 3.12 to 3.33 dB | | extracted core | met |
| Rollett K, reference package, to 20 GHz | above 1 | at least 3.29 | 2.72 (ff_cold, band 0) | extracted core | met |
| abs(delta), reference package, to 20 GHz | below 1 | at most 0.871 | 0.884 (ss_hot, band 3) | extracted core | met |
| receive power | at most 12 mW at tt | 7.49 mW | | extracted core | met |
| saturation headroom | at least 0 mV | 267 mV | 166 mV (ff_hot) | extracted core | met |
| fine span | at least 14% | 11.9 to 12.3% | 11.3% (ff_hot, band 0) | extracted core | pending, out of reach |
| fine step | at most 2% | 1.76 to 1.80% | 1.85% (ss_cold, band 0) | extracted core | met |
| trim tone backoff | at least 6 dB | 10.6 to 11.3 dB | 8.0 dB (ss_cold, band 3) | extracted core | met |
| resolve, 8 samples | 0 wrong decisions | 0 | 0 in all 40 samples; least 3% step 5.9 mV (ss_hot) and greatest droop over 1.4 us 0.76 mV (ff_hot) | schematic detector behind the extracted chain's levels | met |
| centre after the on-chip trim, 830 MHz | at most 3% | 1.26% (code 3) | 1.53% (ss_cold, code 1) | extracted core | met |
| centre at the reset code (stretch) | none | 0.51% | 3.79% (ss_hot) | extracted core | printed |
| receive gain after trim | at least 10 dB at tt | 17.4 dB | | extracted core | met |
| model centre after trim | at most 3% | 1.17 to 1.47% | 1.47% (tt, band 3, 1.32 V) | model fitted to the extracted core | met |
| model gain against the chain | at most 1 dB | 0.04 to 0.09 dB | 0.10 dB (ss_hot, band 0, 1.08 V) | model against the extracted core | met |
| logic bench, reset test | 0 failures, 0 unknown outputs | 0, 0 | | RTL | met |
| trim logic flow | 0 violations, slack at least 0 | 0 violations; setup 10.7 / 11.5 ns, hold 0.195 / 0.117 ns (slow / fast) | | routed trim logic | met |
| iip3 (stretch) | at least -12 dBm | -23.8 dBm | | extracted core | missed |
| core_hr3 (core alone) | at least 25 dB | | 32.4 dB (tt, band 3) | extracted core | met |
| package_gain, returns at 0.2 and 0.5 nH | at least 10 dB | 15.6 to 21.6 dB | 13.4 dB (ff_hot, band 3, 0.2 nH) | extracted core | met |
| package_hr3, returns at 0.2 and 0.5 nH | at least 25 dB | 34.2 to 39.7 dB | 34.0 dB (ss_hot, band 2, 0.5 nH) | extracted core | met |
| package_s11, rf_in bond at 0.4 and 0.6 nH | at most -8 dB | -11.0 to -17.0 dB | -9.41 dB (ss_hot, band 0, 0.6 nH) | extracted core | met |
| package_nf | at most 5.0 dB | 3.65 to 3.82 dB | 5.34 dB (ss_hot, band 1) | extracted core | pending after three attempts (best 5.19 dB) |
| package_centre, bonds and coil at both ends | at most 3% | 0.00 to 1.12% | 1.21% (ff_cold, band 1) | extracted core | met |

At the worst corner the noise figure is 0.35 dB inside its limit and S11 0.99 dB inside its limit, against margins of 0.3 dB and 1 dB aimed for, so the S11 margin falls 0.01 dB short.

The core alone is judged by `signoff run signoff/phoqlna_core.toml` in the same run, which ended SIGNOFF PASS with zero DRC errors and an LVS match, and caught both of its layout faults (a fine bus short of its switch, and the cp bank's switches typed onto `vss_rf`). The models configuration ended SIGNOFF OPEN, because fine_span and package_nf stand on signoff/pending. `make rules` finds the largest distance of an N+ area from a substrate tie at 12.9 um and no wide-metal spacing violation. The three planted faults of the models configuration (gate feed short, band line 1 capacitor typed short, trim code left out of reset) were caught. CI printed a wall time of 1575 s. The clean-clone run of commit 5a424e1 (2026-12-25), with the same circuits, gave the same row figures and verdicts in 1709 s. Only SIGNOFF PASS from `signoff run` is signed off.

## Package

The specification's rows hold at bare pads with ideal grounds. The macro is also specified in a reference package, which the package rows above and the stability rows use (benches/include/package.sp):

| pin | bond inductance | range held by the package rows |
|---|---|---|
| rf_in | 0.5 nH, two wires | 0.4 to 0.6 nH |
| lg | 1.0 nH, in series with the coil | 0.8 to 1.2 nH |
| vdd | 1.0 nH | |
| vss | 0.5 nH, two wires | |
| vss_rf and vss_in | 0.2 nH each, down-bonds to the exposed pad | HR3 holds from 0.2 to 0.5 nH on both; vss_in under 0.2 nH loses it at ff_hot |
| iref and the logic pins | 1.0 nH | |

The board must provide the 50 ohm source at the rf_in pin, the coil between the rf_in and lg pins (20.6 nH within 2% with a Q of 30 in the reference package, 22 nH at bare pads), the exposed pad as the common ground of the source and the coil, and 100 uA into iref. The package rows read the pin frame, v(rf_out) over the board side of the rf_in bond, at the code that the search finds in the package. `make package` sweeps the bond of each pin in turn and writes doc/package.rst. Its run at commit 3a7ae4f (2026-12-24, tt, ss_cold and ff_hot) holds HR3 at 25 dB and K above 1 at every band up to 1 nH on rf_in and vss_rf, 1 nH on vss_in from 0.2 nH up, 2 nH on lg and vdd, and 1 nH on vss (1.5 nH at tt). It also finds a lower bound: at ff_hot a vss_in bond shorter than vss_rf's 0.2 nH lowers HR3 to 23.0 dB at band 3 with 0.1 nH and 17.0 dB at band 1 with none, so vss_in is a bond wire of at least 0.2 nH and never a direct short to the paddle.

## Use

Two commands cover normal work:

| command | what it does |
|---|---|
| `make sim` | the whole macro trims itself at 830 MHz and then amplifies, at the typical corner |
| `make test` | builds everything from source, runs the unit and logic tests, then `signoff run` on each configuration in signoff/ |

`make corners` runs the sign-off at every corner. `make layout` draws the core (build/layout/core.gds), `make lvs` and `make pex` run its match and its extraction, and `make rules` measures LU.b and the wide-metal spacing on it with tools/layout_rules.py. `make model` runs the real-number model bench at tt for every band and supply, and `make flow` takes the trim logic through the kit's stock OpenROAD flow into build/flow. Outside CI, `make mc` (30 mismatch samples of resolve, tune and rf at tt), `make crossings` (the corner crossings) and `make package` (the pin inductance sweep) write doc/mismatch.rst, doc/crossings.rst and doc/package.rst, and `make plots` writes the datasheet's plots from the last sign-off run.

## Tools

The project needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, signoff/pending, which CI prints. The project also uses ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog, Verilator, Yosys, OpenROAD with the kit's OpenROAD-flow-scripts platform ($FLOW_HOME), KLayout, Magic and Netgen (through `signoff`), and Python 3 with numpy, scikit-rf, klayout and pytest (installed by .ci/run). `make plots` also needs matplotlib. The kit is ihp-sg13g2 under $PDK_ROOT.

## Layout of the repository

| folder | contents |
|---|---|
| cells | xschem leaf cells and their symbols (library.sch places each once so that one netlist holds them all), and the core's SPICE schematic core.spice, typed out by cells/gen/core.py from the size table cells/gen/core_table.py |
| layout | the KLayout script that draws the core from the same size table, its make rules and the script of its picture |
| spice | hand-written SPICE above the leaves: receive chain, macro, trim logic bridge |
| rtl | trim search, bank decoder and the logic flow's wrapper in SystemVerilog; rtl/model holds the real-number model |
| flow | the OpenROAD flow script of the trim logic, its configuration and constraints |
| benches | ngspice benches, one for each figure, the command benches' drivers (trim, resolve, model, logic, flow, package) and the model's fitting code |
| tools | the Rollett K and delta tool, and the own measure of LU.b and the wide-metal spacing |
| scripts | decoder synthesis, the sign-off of every configuration at once, and the datasheet's plot script |
| tests | unit tests of the tool, Icarus tests of the logic, planted faults |
| signoff | the two sign-off configurations (phoqlna, kind models, and phoqlna_core, kind analog, for the drawn core), the locked limits and the pending list |
| doc | datasheet and its plots, design review, design failures, input network, crossings, mismatch and package tables, the core's picture |
