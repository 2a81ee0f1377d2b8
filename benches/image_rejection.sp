image_rejection bench: I/Q image rejection of the mixer alone at band 0, tone 5 MHz above f_lo
* The tone rides on rf_out's resting level at tt (0.55 V) behind the drawn follower's output
* resistance, 32.1 to 34.5 ohm from 640 to 1070 MHz by an .ac current injection into its extracted
* netlist at tt (2026-12-25). Band 0 has the highest LO, where a delay mismatch between the buffers
* costs the most phase.
.param f_lo=1070e6 f_if=5e6 edge=30p
.param period={1/f_lo}
.param high={period/4-edge}

vsupply vdd 0 {vdd}

vtone emf 0 sin(0.55 0.02 {f_lo+f_if})
rsource emf in 33

* four phases in the order I+, Q+, I-, Q-, each high for a quarter period, through the divider's
* output resistance
vlo0 lo0_drive 0 pulse(0 {vdd} 0 {edge} {edge} {high} {period})
vlo1 lo1_drive 0 pulse(0 {vdd} {period/4} {edge} {edge} {high} {period})
vlo2 lo2_drive 0 pulse(0 {vdd} {period/2} {edge} {edge} {high} {period})
vlo3 lo3_drive 0 pulse(0 {vdd} {3*period/4} {edge} {edge} {high} {period})
rlo0 lo0_drive lo0 100
rlo1 lo1_drive lo1 100
rlo2 lo2_drive lo2 100
rlo3 lo3_drive lo3 100

xdut in lo0 lo1 lo2 lo3 bb_ip bb_qp bb_in bb_qn vdd 0 mixer

* next stage
cload_ip bb_ip 0 1p
cload_qp bb_qp 0 1p
cload_in bb_in 0 1p
cload_qn bb_qn 0 1p
rload_ip bb_ip 0 20k
rload_qp bb_qp 0 20k
rload_in bb_in 0 20k
rload_qn bb_qn 0 20k

.option reltol=1e-3 method=trap

* 50 ns to settle (the 5 MHz amplitude then agrees with 100 ns to six digits), then one period
* of the 5 MHz output for the Fourier tables in the log
.control
set num_threads=1
set nfreqs=2
set fourgridsize=16384
save v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn)
tran 20p 250n 0 20p
let i_out = v(bb_ip) - v(bb_in)
let q_out = v(bb_qp) - v(bb_qn)
fourier 5e6 i_out q_out
.endc
.end
