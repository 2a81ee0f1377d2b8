* off-chip coil between the pads, q of 30 at the band centre
.param lcoil=22n
lcoil rf_in coil_mid {lcoil}
rcoil coil_mid lg {2*3.14159265*f0*lcoil/30}
