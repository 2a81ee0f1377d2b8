quadrature outputs of known gain and phase error
* q is 0.8 of i and 100 degrees ahead of it: a gain of 0.8 and a phase error of 10 degrees,
* whose image rejection is 10 log((1 + 2 g cos p + g^2)/(1 - 2 g cos p + g^2)) = 16.990 dB
vi i 0 sin(0 1 5e6 0 0 0)
vq q 0 sin(0 0.8 5e6 0 0 100)
ri i 0 1k
rq q 0 1k
.control
set num_threads=1
tran 0.5n 400n
let i_out = v(i)
let q_out = v(q)
set fourgridsize=4096
set nfreqs=3
fourier 5e6 i_out q_out
.endc
.end
