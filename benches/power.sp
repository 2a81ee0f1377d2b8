power bench: receive-mode supply power, trim circuits idle
* band 3 at code 7 has every switch on and so the most decoder and switch leakage
.include ../spice/rx.sp
.include include/rx_fixture.sp
.include include/rx_idle.sp
vtone tone 0 0
.param band=3 code=7
.control
set num_threads=1
tran 0.1n 300n
meas tran supply_current avg i(vsupply) from=200n to=300n
meas tran supply_voltage avg v(vdd) from=200n to=300n
let rx_power_mw = -1000*supply_current*supply_voltage
echo "rx_power_mw = $&rx_power_mw"
.endc
.end
