decap bench: supply loop resonance of the decoupler with the reference package's supply bonds
* the loop runs from the board supply through the vdd bond, the decoupler and the vss bond to the
* board ground, bonds in nH as in the reference package
.param bond_vdd=1.0 bond_vss=0.5

vloop board_vdd 0 dc {vdd} ac 1
lbond_vdd board_vdd vdd {bond_vdd*1n}
lbond_vss vss 0 {bond_vss*1n}
xdecap vdd vss decap

.control
set num_threads=1
ac dec 1000 0.3e9 6e9
let loop_ohm = 1/(-i(vloop))
let reactance = imag(loop_ohm)
let resistance = real(loop_ohm)
meas ac resonance_hz when reactance=0 cross=1
meas ac damping_ohm find resistance when reactance=0 cross=1
let resonance_ghz = resonance_hz/1e9
let loop_q = 2*pi*resonance_hz*(@lbond_vdd[inductance] + @lbond_vss[inductance])/damping_ohm
echo "resonance_ghz = $&resonance_ghz"
echo "loop_q = $&loop_q"
.endc
.end
