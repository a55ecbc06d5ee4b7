* Bias wake from an enable edge
.include ../cells/bias.spice


* supply up, enable edge at 2 us
vdd vdd 0 {vdd}
ven enx 0 pulse(0 {vdd} 2u 2n 2n 1 2)
ren enx en 1k

xbias ib1 ib2 en vdd 0 bias

* op-amp input diodes as loads
vm1 ib1 l1 0
vm2 ib2 l2 0
xl1 l1 l1 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xl2 l2 l2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* Gear integration, since the trapezoidal rule leaves a point-to-point ringing of several percent
* in the branch currents that would read as a slow settling.
.options method=gear

.save vm1#branch vm2#branch
.control
set num_threads=1
tran 5n 22u 0 5n

* final value from the last 2 us
meas tran ifinal avg vm1#branch from=20u to=22u
let err = abs(vm1#branch - ifinal) / ifinal

* last exit from the 2 % band
let tlast = 0
meas tran tlast when err=0.02 cross=last
let t_settle_us = (tlast - 2u) * 1e6
let ib_final_ua = ifinal * 1e6
meas tran ipeak max vm1#branch from=2u to=22u
let ib_peak_ua = ipeak * 1e6
print t_settle_us ib_final_ua ib_peak_ua
.endc
.end
