* lo phases i+, q+, i-, q-, each high for a quarter period, through 100 ohm into the mixer's buffers
.param lo_period={1/f_lo} lo_edge=30p lo_width={lo_period/4-lo_edge}
vlo0 lo0_drive 0 pulse(0 {vdd} 0 {lo_edge} {lo_edge} {lo_width} {lo_period})
vlo1 lo1_drive 0 pulse(0 {vdd} {lo_period/4} {lo_edge} {lo_edge} {lo_width} {lo_period})
vlo2 lo2_drive 0 pulse(0 {vdd} {lo_period/2} {lo_edge} {lo_edge} {lo_width} {lo_period})
vlo3 lo3_drive 0 pulse(0 {vdd} {3*lo_period/4} {lo_edge} {lo_edge} {lo_width} {lo_period})
rlo0 lo0_drive lo0 100
rlo1 lo1_drive lo1 100
rlo2 lo2_drive lo2 100
rlo3 lo3_drive lo3 100

* next stage at each baseband node
cbb_ip bb_ip 0 1p
cbb_qp bb_qp 0 1p
cbb_in bb_in 0 1p
cbb_qn bb_qn 0 1p
rbb_ip bb_ip 0 20k
rbb_qp bb_qp 0 20k
rbb_in bb_in 0 20k
rbb_qn bb_qn 0 20k
