# phoqlna

phoqlna is a hard-macro low-noise amplifier for a sub-GHz software-defined receiver on IHP SG13G2. It covers four bands (640, 710, 830 and 1070 MHz) with one off-chip 30 nH coil and rejects the third LO harmonic ahead of a hard-switching mixer. The input is a high-Q series resonance. A cap_cmim bank taps the 50 ohm source down to about 10 ohm in series, so the loop Q and the gate voltage gain are high and the response at 3 f0 falls far down the resonance. Two band bits and three fine bits switch the bank through sg13_lv NMOS switches. A cascode common-source stage with an rppd load and a source follower drive the mixer input (0.5 pF). An on-chip trim centres the resonance: a square-law envelope detector with two ping-pong sample capacitors, a StrongARM comparator and a SystemVerilog search over the eight fine codes.

## Block diagram

```
 50 ohm --- rf_in pad ---+--- 30 nH coil (off chip) ---+--- lg pad
 source                  |                              |
                     cp bank                       gate bank ---- dc block ---- common source + cascode --- follower --- rf_out
                  (band lines)               (band lines, 7 fine elements)       |  rppd load             |          (mixer, 0.5 pF)
                                                     ^                         rppd gate feed            detector --- comparator
                                band[1:0] ---- bank_decode (kit cells)         from the bias mirror      (a and b)       |
                                fine_code[2:0] --+                                                                      v
                                                 +------------------------------ trim_search (SystemVerilog) <-- cmp_out
                                fine[2:0], clk, rst_n, trim_start ----------------^    trim_code[2:0], done
```

## Ports

| port | direction | meaning |
|---|---|---|
| rf_in | analog | RF pad, source side of the loop (cp bank) |
| lg | analog | coil pad, gate side of the loop (gate bank, dc block) |
| rf_out | analog | follower output to the mixer input |
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | analog in | 100 uA reference current |
| band0, band1 | in | band select, 0 = 1070 MHz to 3 = 640 MHz |
| fine0 to fine2 | in | stored fine code, 4 before a part is trimmed |
| clk, rst_n, trim_start | in | 50 MHz trim clock, asynchronous reset, search start on a rising edge |
| trim_code0 to trim_code2, done | out | best code, held with done until the next start |

## Results

All figures below come from `signoff run signoff/phoqlna.toml -j 8` on 2026-12-23, on schematic transistors with estimated wire loads, over the five corners of the locked limits (tt at 1.2 V and 27 C; ss at 1.08 V and ff at 1.32 V, each at -40 and 105 C). The band is the worst one for each figure. AC figures are read at the fine code that the code search picks at 27 C and 1.2 V of each process corner.

| row | limit | tt | worst over the corners | status |
|---|---|---|---|---|
| gain from the pad | at least 10 dB | 18.9 to 22.8 dB | 18.0 dB (ff_hot, band 3) | met |
| hr3 | at least 25 dB | 35.5 to 39.6 dB | 35.5 dB (tt, band 3) | met |
| s11 | at most -8 dB | -11.0 to -12.1 dB | -7.98 dB (ff_cold, band 3) | pending |
| nf | at most 5.0 dB | 2.74 to 3.10 dB | 4.38 dB (ss_hot, band 3) | met |
| nf at tt (stretch) | at most 3.5 dB | 3.10 dB | | met |
| Rollett K | above 1 | at least 51 | 45 (ff_cold, band 0) | met |
| abs(delta) | below 1 | at most 0.66 | 0.69 (ss_hot, band 0) | met |
| receive power | at most 12 mW at tt | 8.8 mW (band 3, code 7) | | met |
| saturation headroom | at least 0 mV | 222 mV | 121 mV (ff_hot) | met |
| fine span | at least 14% | 12.5 to 13.0% | 11.8% (ff_cold, band 0) | pending |
| fine step | at most 2% | 1.86 to 1.90% | 1.94% (ss_hot, band 0) | met |
| trim tone backoff | at least 6 dB | 4.9 to 9.2 dB | 2.6 dB (ss_cold, band 0) | pending |
| resolve, 8 samples | 0 wrong decisions | 0 (step 12.3 to 14.5 mV) | 2 (ff_hot) | pending |
| centre after trim, 830 MHz | at most 3% | 0.80% (code 3) | 1.32% (ss_hot) | met |
| centre at the reset code (stretch) | none | 1.04% | 4.32% | printed |
| receive gain after trim | at least 10 dB at tt | 20.1 dB | | met |
| IIP3 at 830 MHz (stretch) | at least -12 dBm | -21.7 dBm | | missed |
| logic reset test | 0 unknown outputs | 0 | | met |
| model rows, logic bench, flow rows | | not built | | pending |

At tt the on-chip trim stores code 3, the same code that the AC search of the rf bench picks at 830 MHz. The last line of `signoff run` in CI (`.ci/run` on a clean clone, 2026-12-24, 1254 s on 8 cores) is SIGNOFF OPEN: every failing row stands on the pending list, and the macro is not signed off.

The figures come from schematic transistors. No block is drawn or extracted yet, so the rows that the specification judges on extracted transistors are still open (see signoff/pending). Only SIGNOFF PASS from `signoff run` is signed off.

## Use

Two commands cover normal work:

| command | what it does |
|---|---|
| `make sim` | the whole macro trims itself at 830 MHz and then amplifies, at the typical corner |
| `make test` | builds everything from source, runs the unit and logic tests, then `signoff run` on each configuration in signoff/ |

`make trim BAND=n` runs the trim bench at another band, and `make corners` runs the sign-off at every corner. The targets `mc`, `layout`, `lvs`, `pex` and `model` stop with a message until their parts exist.

## Tools

The project needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, signoff/pending, which CI prints. The project also uses ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog, Verilator, Yosys, and Python 3 with numpy, scikit-rf and pytest (installed by .ci/run). The kit is ihp-sg13g2 under $PDK_ROOT.

## Layout of the repository

| folder | contents |
|---|---|
| cells | xschem leaf cells and their symbols; library.sch places each once so that one netlist holds them all |
| spice | hand-written SPICE above the leaves: banks, receive chain, macro, trim logic bridge |
| rtl | trim search and bank decoder in SystemVerilog |
| benches | ngspice benches, one for each figure, and the trim bench's driver |
| tools | the Rollett K and delta tool |
| tests | unit tests of the tool, Icarus tests of the logic, planted faults |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review, design failures and the datasheet notes |
