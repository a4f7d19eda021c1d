* gm of one nfet_01v8 finger of 2 um at L = 0.5 um, held at a fixed ID and VDS = 0.9 V
.param bias=5.5u
Ibias 0 d {bias}
Vref ref 0 0.9
Eloop gate 0 d ref 1000
Xdevice d gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
Vds ds 0 0.9
Vsweep sg 0 0.5
Xsweep ds sg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1

.control
set num_threads=1
op
let gm_us = @m.xdevice.msky130_fd_pr__nfet_01v8[gm] * 1e6
let gm_over_id = @m.xdevice.msky130_fd_pr__nfet_01v8[gm] / @m.xdevice.msky130_fd_pr__nfet_01v8[id]
print gm_us gm_over_id
dc Vsweep 0.05 1.2 0.002
let ratio = deriv(-i(Vds)) / -i(Vds)
meas dc gm_id_max max ratio
.endc
.end
