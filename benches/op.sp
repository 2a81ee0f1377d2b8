op bench: least saturation margin of the saturated devices
* margin is vds minus the psp model's own vdsat (vdss) at the operating point
.include ../spice/rx.sp
.include include/rx_fixture.sp
.include include/rx_idle.sp
vtone tone 0 0
.control
set num_threads=1
op
let margin_stage = @n.xrx.xstage.xm1.nsg13_lv_nmos[vds] - @n.xrx.xstage.xm1.nsg13_lv_nmos[vdss]
let margin_cascode = @n.xrx.xstage.xm2.nsg13_lv_nmos[vds] - @n.xrx.xstage.xm2.nsg13_lv_nmos[vdss]
let margin_follower = @n.xrx.xfollower.xm1.nsg13_lv_nmos[vds] - @n.xrx.xfollower.xm1.nsg13_lv_nmos[vdss]
let margin_tail = @n.xrx.xfollower.xm2.nsg13_lv_nmos[vds] - @n.xrx.xfollower.xm2.nsg13_lv_nmos[vdss]
let headroom_mv = 1000*min(min(margin_stage, margin_cascode), min(margin_follower, margin_tail))
print margin_stage margin_cascode margin_follower margin_tail
echo "headroom_mv = $&headroom_mv"
.endc
.end
