op bench: least saturation margin of the saturated devices
* margin is vds minus the psp model's own vdsat (vdss) at the operating point
.include ../spice/rx.sp
.include include/rx_fixture.sp
.include include/rx_idle.sp
vtone tone 0 0

* one-finger replicas at the node voltages of the core and the follower, because their extracted
* netlists renumber the devices
bstage_gate replica_gate 0 v=v(xrx.xcore.gate)
bstage_drain replica_casc 0 v=v(xrx.xcore.casc)
bcascode_drain replica_out 0 v=v(xrx.stage_out)
xreplica_stage replica_casc replica_gate 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xreplica_cascode replica_out vdd replica_casc 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
bfollower_gate replica_fgate 0 v=v(xrx.xfollower.fgate)
bfollower_source replica_rf_out 0 v=v(rf_out)
xreplica_follower vdd replica_fgate replica_rf_out 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xreplica_tail replica_rf_out iref 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1

.control
set num_threads=1
op
let margin_stage = @n.xreplica_stage.nsg13_lv_nmos[vds] - @n.xreplica_stage.nsg13_lv_nmos[vdss]
let margin_cascode = @n.xreplica_cascode.nsg13_lv_nmos[vds] - @n.xreplica_cascode.nsg13_lv_nmos[vdss]
let margin_follower = @n.xreplica_follower.nsg13_lv_nmos[vds] - @n.xreplica_follower.nsg13_lv_nmos[vdss]
let margin_tail = @n.xreplica_tail.nsg13_lv_nmos[vds] - @n.xreplica_tail.nsg13_lv_nmos[vdss]
let headroom_mv = 1000*min(min(margin_stage, margin_cascode), min(margin_follower, margin_tail))
print margin_stage margin_cascode margin_follower margin_tail
echo "headroom_mv = $&headroom_mv"
.endc
.end
