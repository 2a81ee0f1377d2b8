phoqlna stability in the reference package
.include $ROOT/spice/rx.sp
.include $ROOT/benches/include/board.sp
.include $ROOT/benches/include/package.sp
.include $ROOT/benches/include/rx_idle.sp
vtone tone 0 0

* port 1 at the rf_in pin against the board, port 2 across the mixer input on chip. A port 2 to the
* board's ground would return its 50 ohm through the vss bond, a load that the mixer never presents.
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out vss_pad dc 0 ac 0 portnum 2 z0 50

* wrs2p takes its reference from this vector
.csparam rbase=50

* klu solver, a sixth faster on the whole chain
.option klu
.include $ROOT/benches/include/fine_sparams.sp
.end
