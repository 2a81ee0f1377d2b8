* follower and mixer from the stage's thevenin source: the tone behind the stage's own load device,
* as the stage drives the follower in the chain
vsupply vdd 0 {vdd}
btone emf 0 v={vdd}+{emf_amplitude}*sin(2*3.14159265*{tone_hz}*time)
xload emf stage_out 0 rppd w=10u l=1.7u m=1 b=0
iref vdd iref 100u
xbias iref 0 bias
xfollower stage_out iref rf_out vdd 0 follower
xmixer rf_out lo0 lo1 lo2 lo3 bb_ip bb_qp bb_in bb_qn vdd 0 mixer
.include mixer_lo.sp
