* s-parameters of every fine code, port 1 at the rf_in pin in place of the board's source
.control
set num_threads=1
alter rsource = 1e12
alter vsource ac = 0
alter vport1 z0 = 50

* codes by their pin drivers, as a reset reads the whole chain again
let supply = @vsupply[dc]
set supply = "$&supply"
foreach code 0 1 2 3 4 5 6 7
  let bit = $code % 2
  alter vcode0 dc = $&bit*$supply
  let bit = floor($code/2) % 2
  alter vcode1 dc = $&bit*$supply
  let bit = floor($code/4)
  alter vcode2 dc = $&bit*$supply

  * a port loads its node through z0 at dc as well, so port 2 is opened for the
  * operating point and then held at the output's own level, as a bias tee would
  alter vport2 z0 = 1e12
  op
  let hold = v(rf_out)
  alter vport2 dc = hold
  alter vport2 z0 = 50

  sp dec 100 10e6 20e9
  wrs2p fine{$code}.s2p
end
.endc
