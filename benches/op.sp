op bench: least saturation margin of the saturated devices
* margin is vds minus the psp model's own vdsat (vdss) at the operating point
.include ../spice/rx.sp
.include include/rx_fixture.sp
.include include/rx_idle.sp
vtone tone 0 0

* one-finger replicas at the core's node voltages, because the extracted core renumbers its devices
bstage_gate replica_gate 0 v=v(xrx.xcore.gate)
bstage_drain replica_casc 0 v=v(xrx.xcore.casc)
bcascode_drain replica_out 0 v=v(xrx.stage_out)
xreplica_stage replica_casc replica_gate 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xreplica_cascode replica_out vdd replica_casc 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1

.control
set num_threads=1
op
let margin_stage = @n.xreplica_stage.nsg13_lv_nmos[vds] - @n.xreplica_stage.nsg13_lv_nmos[vdss]
let margin_cascode = @n.xreplica_cascode.nsg13_lv_nmos[vds] - @n.xreplica_cascode.nsg13_lv_nmos[vdss]
let margin_follower = @n.xrx.xfollower.xm1.nsg13_lv_nmos[vds] - @n.xrx.xfollower.xm1.nsg13_lv_nmos[vdss]
let margin_tail = @n.xrx.xfollower.xm2.nsg13_lv_nmos[vds] - @n.xrx.xfollower.xm2.nsg13_lv_nmos[vdss]
let headroom_mv = 1000*min(min(margin_stage, margin_cascode), min(margin_follower, margin_tail))
print margin_stage margin_cascode margin_follower margin_tail
echo "headroom_mv = $&headroom_mv"
.endc
.end
