# phoqlna

phoqlna is a hard-macro low-noise amplifier for a sub-GHz software-defined receiver on IHP SG13G2. It covers four bands (640, 710, 830 and 1070 MHz) with one off-chip 22 nH coil and rejects the third LO harmonic ahead of a hard-switching mixer. The input is a high-Q series resonance. A cap_cmim bank taps the 50 ohm source down to about 6 to 7 ohm in series, so the loop Q and the gate voltage gain are high and the response at 3 f0 falls far down the resonance. Two band bits and three fine bits switch the bank through sg13_lv NMOS switches. A cascode common-source stage with an rppd load and a source follower drive the mixer input (0.5 pF). An on-chip trim centres the resonance: a square-law envelope detector with two ping-pong sample capacitors, a StrongARM comparator and a SystemVerilog search over the eight fine codes.

The receiver's passive mixer is drawn as a block of its own outside the macro's boundary: a 42 pF coupling capacitor, four NMOS switches driven by quarter-period LO phases, and a 6.9 pF integrating capacitor on each baseband node. spice/receiver.sp joins it to the macro at `rf_out`, and the macro's own rows stay specified into 0.5 pF.

## Block diagram

```
 50 ohm --- rf_in pad* ---+--- 22 nH coil (off chip) ---+--- lg pad*
 source                   |                              |
                     cp bank*                       gate bank* --- dc block* --- common source + cascode* --- follower* --- rf_out --- mixer* (outside the macro)
                  (band lines)                (band lines, 7 fine elements)       |  rppd load*             |            42 pF coupling, mix_in at vss
                     vss_in                       vss_rf                          |  sources on vss         |            4 switches, lo0 to lo3 (I+ Q+ I- Q-)
                                                      ^                         rppd gate feed*           detector* ---  bb_ip bb_qp bb_in bb_qn, 6.9 pF each
                                band[1:0] ---- bank_decode (kit cells)          from the bias mirror*     (a and b)      comparator*
                                fine_code[2:0] --+                                                                       |
                                                 +------------------------------- trim_search (SystemVerilog) <-- cmp_out
                                fine[2:0], clk, rst_n, trim_start -----------------^    trim_code[2:0], done

 * drawn and extracted; decap* (8 pF, damped) between vdd and vss
```
Every analog block is drawn, each by one KLayout script in layout/, and every bench of the models configuration simulates the extracted netlists from the rf pads to the comparator. The bank decoder and the pin buffers are the kit's standard cells, simulated from the kit's own transistor netlists, and the trim search runs as RTL in the chain and through the kit's stock OpenROAD flow. The drawn core (`core`) holds both banks, their switches and the cascode stage with its dc block and gate feed. The input loop has a split return. The cp bank returns through its own pin `vss_in`, the gate bank and the core's substrate through `vss_rf`, and the stage through `vss`, so the source's own current at 3 f0 never flows under the gate's reference.

| block | cell | layout | judged alone by | its own row |
|---|---|---|---|---|
| banks, switches, cascode stage, dc block, gate feed | core | layout/core.py | phoqlna_core | core_hr3 |
| rf_in and lg pads with the kit's ESD pair | rf_pad | layout/rf_pad.py | phoqlna_pad | pad_cap |
| bias mirror diode | bias | layout/bias.py | phoqlna_bias | bias_mirror_error |
| source follower | follower | layout/follower.py | phoqlna_follower | follower_gain |
| supply decoupler | decap | layout/decap.py | phoqlna_decap | supply_resonance |
| envelope detector | detector | layout/detector.py | phoqlna_detector | detector_step |
| StrongARM comparator | strongarm | layout/strongarm.py | phoqlna_strongarm | strongarm_offset |
| bank decoder, pin buffers | kit standard cells | the kit's | phoqlna (models) | through the chain's rows |
| trim search | trim_search (RTL) | routed by flow/run.sh | phoqlna (models) | logic, reset and flow rows |
| passive mixer behind the macro | mixer | layout/mixer.py | phoqlna_mixer | image_rejection |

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

The figures below come from `signoff run signoff/phoqlna.toml -j 8` inside `.ci/run` on a clean clone of commit d972289, 2026-12-25, over the five corners of the locked limits (tt at 1.2 V and 27 C; ss at 1.08 V and ff at 1.32 V, each at -40 and 105 C). Every analog block (core, pads, bias, follower, decoupler, detector, comparator and the mixer behind the macro) is simulated as extracted by the sign-off, and the bank decoder and pin buffers from the kit's transistor netlists of its standard cells. The sign-off still labels these rows "on the schematic", because it counts the kit's standard cells as cells without a layout. The band is the worst one for each figure. The specification's gain, HR3, S11 and NF rows are read at bare pads with ideal grounds, and its stability rows in the reference package (see Package). AC figures are read at the fine code that the code search picks at 27 C and 1.2 V of each process corner. That code is 4 at every band at tt, 2 at the slow corners (4 at band 0) and 5 or 6 at the fast ones.

| row | limit | tt | worst over the corners | netlist | status |
|---|---|---|---|---|---|
| gain from the pad | at least 10 dB | 14.1 to 19.4 dB | 13.1 dB (ff_hot, band 3) | extracted chain | met |
| hr3 | at least 25 dB | 33.1 to 38.7 dB | 33.1 dB (tt, band 3) | extracted chain | met |
| s11 | at most -8 dB | -12.6 to -15.3 dB | -8.82 dB (ff_cold, band 3) | extracted chain | met |
| nf | at most 5.0 dB | 3.16 to 3.35 dB | 4.72 dB (ss_hot, band 3) | extracted chain | met |
| nf at tt (stretch) | at most 3.5 dB | 3.16 to 3.35 dB | | extracted chain | met |
| Rollett K, reference package, to 20 GHz | above 1 | at least 3.53 | 2.91 (ff_cold, band 0) | extracted chain | met |
| abs(delta), reference package, to 20 GHz | below 1 | at most 0.871 | 0.883 (ss_hot, band 2) | extracted chain | met |
| receive power | at most 12 mW at tt | 7.49 mW | | extracted chain | met |
| saturation headroom | at least 0 mV | 267 mV | 166 mV (ff_hot) | extracted chain | met |
| fine span, share of the band target | at least 14% | 12.5% | 11.7% (ff_hot, band 0) | extracted chain | pending, out of reach |
| fine step, share of the band target | at most 2% | 1.80 to 1.86% | 1.97% (ss_cold, band 0) | extracted chain | met |
| trim tone backoff | at least 6 dB | 11.0 to 11.6 dB | 8.0 dB (ss_cold, band 1) | extracted chain | met |
| resolve, 8 samples | 0 wrong decisions | 0 | 0 in all 40 samples; least 3% step 5.4 mV (ss_hot) and greatest droop over 1.4 us 0.38 mV (ff_hot) | extracted chain | met |
| centre after the on-chip trim (peak of the gain from the 50 ohm source), 830 MHz | at most 3% | 0.31% (code 4) | 2.03% (ff_cold, code 5) | extracted chain | met |
| centre at the reset code (peak of the gain from the 50 ohm source), stretch | none | 0.31% | 3.71% (ff_cold) | extracted chain | printed |
| receive gain after trim | at least 10 dB at tt | 15.9 dB | | extracted chain | met |
| model centre after trim (peak of the gain from the 50 ohm source) | at most 3% | 0.09 to 0.95% | 1.37% (ss_hot, band 3, 1.08 V) | model fitted to the extracted chain | met |
| model gain against the chain | at most 1 dB | 0.04 to 0.09 dB | 0.12 dB (ss_hot, band 0, 1.08 V) | model against the extracted chain | met |
| logic bench, reset test | 0 failures, 0 unknown outputs | 0, 0 | | RTL | met |
| trim logic flow | 0 violations, slack at least 0 | 0 violations; setup 10.7 / 11.5 ns, hold 0.195 / 0.117 ns (slow / fast) | | routed trim logic | met |
| iip3 (stretch) | at least -12 dBm | -23.4 dBm | | extracted chain | missed |
| package_gain, returns at 0.2 and 0.5 nH | at least 10 dB | 14.6 to 20.8 dB | 13.6 dB (ff_hot, band 3, 0.2 nH) | extracted chain | met |
| package_hr3, returns at 0.2 and 0.5 nH | at least 25 dB | 34.6 to 39.5 dB | 33.3 dB (ss_hot, band 3, 0.5 nH) | extracted chain | met |
| package_s11, rf_in with vss_in bond at 0.4 with 0.2 nH and 0.6 with 0.25 nH | at most -8 dB | -9.91 to -39.2 dB | -8.64 dB (ss_hot, band 0, 0.6 with 0.25 nH) | extracted chain | met |
| package_nf | at most 5.0 dB | 3.69 to 3.86 dB | 5.33 dB (ss_hot, band 1) | extracted chain | pending after three attempts (best 5.19 dB) |
| package_centre (peak of the gain from the 50 ohm source), bonds and coil at both ends | at most 3% | 0.01 to 1.22% | 1.29% (ff_cold, band 0) | extracted chain | met |
| model_centre_830 (peak of the gain from the 50 ohm source), the band line fault's row | at most 3% | 0.36% | 0.99% (ss_cold) | model fitted to the extracted chain | met |

The drawn follower loses 0.3 to 0.4 dB more than the estimated one, so the gain is lower than at the last commit with schematic leaves. At the worst corner the noise figure is 0.28 dB inside its limit and S11 0.82 dB inside its limit, against margins of 0.3 dB and 1 dB aimed for, so both fall short of those aims. The trim at the fast corners stores code 5 where the .ac search finds 6, because its transient steps at a 24th of a period pull the loop low, and the centre error there is 1.95 to 2.03%.

Each drawn block is judged alone by its own configuration in the same run, and every one ended SIGNOFF PASS with zero DRC errors and an LVS match:

| configuration | row | limit | tt | worst over the corners |
|---|---|---|---|---|
| phoqlna_core | core_hr3, the core alone from the pad to the cascode output | at least 25 dB | 32.4 to 36.9 dB | 32.4 dB (tt, band 3) |
| phoqlna_pad | pad_cap at 830 MHz and 0 V | at most 140 fF | 118.6 fF | 122.4 fF (ss_hot) |
| phoqlna_bias | bias_mirror_error, a follower tail leg on the drawn diode | within 20% | -2.9% | -14.7% (ss_cold) |
| phoqlna_follower | follower_gain into 0.5 pF | at least -4.5 dB | -3.06 to -3.79 dB | -4.01 dB (ff_hot, band 0) |
| phoqlna_decap | supply_resonance with the package's vdd and vss bonds | 1.15 to 1.79 GHz | 1.457 GHz | 1.390 GHz (ss_hot) |
| phoqlna_detector | detector_step, 3% at 80 mV peak | at least 5 mV | 7.73 mV | 5.65 mV (ss_hot) |
| phoqlna_strongarm | strongarm_offset, 3 sigma over 10 samples | within 4 mV | -1.81 to +2.71 mV | +3.28 mV (ff_hot) |
| phoqlna_mixer | image_rejection at 1070 MHz + 5 MHz from 33 ohm, worst of 8 samples | at least 30 dB | 43.3 dB | 38.6 dB (ss_cold) |

The receiver's rows are the project's own, in the models configuration, on the extracted chain with the drawn mixer behind it. The LO phases are pulse sources with 30 ps edges through 100 ohm, and each baseband node carries 1 pF and 20 kohm. Every row but mixer_agreement is composed: the chain's .ac at the searched code gives the stage's output, and a transient of the drawn follower and mixer alone from the stage's Thevenin source gives the baseband by ngspice's Fourier analysis over 200 ns, one tone a run.

| row | limit | tt | worst over the corners | status |
|---|---|---|---|---|
| mixer_gain, rf_in pad to the differential I output, f_LO + 5 MHz | at least 13 dB | 18.3 to 23.7 dB | 17.2 dB (ff_hot, band 3) | met |
| mixer_hr3, the same against a tone at 3 f_LO + 5 MHz | at least 34 dB | 40.2 to 44.9 dB | 39.0 dB (ss_cold, band 3) | met |
| mixer_load, pad gain into 0.5 pF less pad gain into the running mixer | at most 1 dB | 0.52 to 0.57 dB | 0.65 dB (ff_cold, band 3) | met |
| mixer_tau, one path's time constant with the follower's output resistance | at least 0.4 ns | 0.62 ns | 0.47 ns (ff_cold) | met |
| mixer_swing, rf_out amplitude at 1 dB of compression, tt and ss_cold | at least 250 mV | at least 428 mV (no 1 dB fall up to 430 mV) | 343 mV (ss_cold, band 0) | met |
| lo_leakage at f_LO into the 50 ohm source, band 0, worst of 8 samples | at most -60 dBm | -158.7 dBm | -156.9 dBm (ss_hot); at 4 f_LO at most -165.4 dBm | met |
| mixer_agreement, whole-chain transient against the composed bench, tt, band 1 | within 0.5 dB | -0.13 dB | | met |

The LNA's own rf_out amplitude at its input 1 dB compression point is 309 to 347 mV at tt and 247 to 276 mV at ss_cold (p1db bench), so the follower and mixer compress above the LNA at both corners where the swing is judged. The swing at tt is a lower bound, because the gain falls by only 0.73 to 0.80 dB at the highest level run. `make mixer` ran the whole-chain transient at every band and corner (doc/mixer.rst, commit 49969e2, 2026-12-25): 17.12 to 23.4 dB, within 0.27 dB of the composed bench everywhere.

phoqlna_core caught both of its layout faults (a fine bus short of its switch, and the cp bank's switches typed onto `vss_rf`), and phoqlna_mixer its crossed LO phases (lo1 and lo2 swapped at the buffers in schematic and layout alike), whose image rejection read -0.2 to +0.1 dB. The models configuration ended SIGNOFF OPEN, because fine_span and package_nf stand on signoff/pending, and caught its three planted faults (gate feed short, band line 1 capacitor typed short, trim code left out of reset). `make rules` finds no wide-metal spacing violation on any drawn block, and the largest distance of an N+ area from a substrate tie is 12.9 um (core) and at most 10.5 um in the leaves and the mixer. CI printed a wall time of 2466 s, and 2015 s in a second clean-clone run of commit 6c1821e with the same figures (docs only since), both over the aim of 30 minutes (see the design failures). Only SIGNOFF PASS from `signoff run` is signed off.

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

`make corners` runs the sign-off at every corner. `make layout` draws every block into build/layout (the core, the six leaves and the mixer), `make lvs` and `make pex` run the core's match and its extraction, `make rules` measures LU.b and the wide-metal spacing on every drawn block with tools/layout_rules.py, and `make picture` redraws the layout pictures in doc/. `make model` runs the real-number model bench at tt for every band and supply, and `make flow` takes the trim logic through the kit's stock OpenROAD flow into build/flow. Outside CI, `make mc` (30 mismatch samples of resolve, tune and rf at tt), `make crossings` (the corner crossings) and `make package` (the pin inductance sweep) write doc/mismatch.rst, doc/crossings.rst and doc/package.rst, `make mixer` (the whole-chain transient with the mixer at every band and corner) writes doc/mixer.rst, and `make plots` writes the datasheet's plots from the last sign-off run.

## Tools

The project needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, signoff/pending, which CI prints. The project also uses ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog, Verilator, Yosys, OpenROAD with the kit's OpenROAD-flow-scripts platform ($FLOW_HOME), KLayout, Magic and Netgen (through `signoff`), and Python 3 with numpy, scikit-rf, klayout and pytest (installed by .ci/run). `make plots` also needs matplotlib. The kit is ihp-sg13g2 under $PDK_ROOT.

## Layout of the repository

| folder | contents |
|---|---|
| cells | xschem leaf cells and their symbols (library.sch places each once so that one netlist holds them all; detector.sch, strongarm.sch and mixer.sch are typed out by cells/gen), the core's SPICE schematic core.spice, typed out by cells/gen/core.py from the size table cells/gen/core_table.py, and rf_pad_extracted.spice, the pad's own extracted netlist, because Magic extracts no ESD device. core.spice is the core's netlist for LVS and carries no junction areas or wiring; band 0 reaches its target only with the drawn core's capacitance, so the core is simulated as extracted, as every figure here is. |
| layout | one KLayout script for each drawn block (core.py draws the core from the same size table), place.py with the helpers that place the kit's PCells, draw via stacks and label ports, the make rules and the script of the pictures |
| spice | hand-written SPICE above the leaves: receive chain, macro, trim logic bridge, and the receiver that joins the macro and the mixer |
| rtl | trim search, bank decoder and the logic flow's wrapper in SystemVerilog; rtl/model holds the real-number model |
| flow | the OpenROAD flow script of the trim logic, its configuration and constraints |
| benches | ngspice benches, one for each figure, the command benches' drivers (trim, resolve, model, logic, flow, package) and the model's fitting code |
| tools | the Rollett K and delta tool, and the own measure of LU.b and the wide-metal spacing |
| scripts | decoder synthesis, the sign-off of every configuration at once, and the datasheet's plot script |
| tests | unit tests of the tool, Icarus tests of the logic, planted faults |
| signoff | the sign-off configurations (phoqlna, kind models, for the whole chain, and one of kind analog for each drawn block: phoqlna_core, the six leaves and phoqlna_mixer), the locked limits and the pending list |
| doc | datasheet and its plots, design review, design failures and the records of the fine span's three attempts (doc/attempts), input network, crossings, mismatch, package and whole-chain mixer tables, the pictures of every layout |
