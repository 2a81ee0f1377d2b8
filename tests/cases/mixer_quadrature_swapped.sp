quadrature outputs of known gain and phase error, i and q swapped
* the outputs of mixer_quadrature.sp exchanged, so the wanted side and the image change places
* and the image rejection is -16.990 dB
vi i 0 sin(0 1 5e6 0 0 0)
vq q 0 sin(0 0.8 5e6 0 0 100)
ri i 0 1k
rq q 0 1k
.control
set num_threads=1
tran 0.5n 400n
let i_out = v(q)
let q_out = v(i)
set fourgridsize=4096
set nfreqs=3
fourier 5e6 i_out q_out
.endc
.end
