iip3 bench: two-tone third-order intercept at 830 mhz
* tones at 828 and 832 mhz, -40 dbm available each; products at 824 and 836 mhz
* every tone is a multiple of 4 mhz, so one 250 ns window holds whole periods of all of them
.include ../spice/rx.sp
.include include/rx_fixture.sp
.include include/rx_idle.sp
.param band=1 tone_dbm=-40
btone tone 0 v={sqrt(0.4*pow(10, tone_dbm/10))}*(sin(2*3.14159265*828e6*time) + sin(2*3.14159265*832e6*time))

.include include/code_search.sp
.control
let step = 1/(830e6*16)
set step = "$&step"
tran $step 370n 0 $step
linearize v(rf_out)
let window = time ge 120n
let count = mean(window)
let amplitude = unitvec(4)
let frequencies = unitvec(4)
let frequencies[0] = 828e6
let frequencies[1] = 832e6
let frequencies[2] = 824e6
let frequencies[3] = 836e6
let index = 0
while index < 4
  let phase = 2*pi*frequencies[index]*time
  let sum_i = mean(window*v(rf_out)*sin(phase))/count
  let sum_q = mean(window*v(rf_out)*cos(phase))/count
  let amplitude[index] = 2*sqrt(sum_i^2 + sum_q^2)
  let index = index + 1
end
let fundamental = (amplitude[0] + amplitude[1])/2
let product = max(amplitude[2], amplitude[3])
let iip3_dbm = -40 + (db(fundamental) - db(product))/2
print amplitude
echo "iip3_dbm = $&iip3_dbm"
.endc
.end
