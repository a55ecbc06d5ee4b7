* Bias currents over corners
.include ../cells/bias.spice


* supply and enable
vdd vdd 0 {vdd}
ven enx 0 pulse(0 {vdd} 20u 2n 2n 1 2)
ren enx en 1k

xbias ib1 ib2 en vdd 0 bias

* op-amp input diodes as loads
vm1 ib1 l1 0
vm2 ib2 l2 0
xl1 l1 l1 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xl2 l2 l2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

.save vdd#branch vm1#branch vm2#branch l1 xbias.pb xbias.nb xbias.kick xbias.va xbias.cd
.control
set num_threads=1
tran 20n 40u

* off, then on after settling
meas tran ioff avg vdd#branch from=10u to=19u
meas tran ion avg vdd#branch from=35u to=40u
meas tran i1 avg vm1#branch from=35u to=40u
meas tran i2 avg vm2#branch from=35u to=40u
meas tran vload avg v(l1) from=35u to=40u
meas tran vsense avg v(xbias.va) from=35u to=40u
meas tran vcd avg v(xbias.cd) from=35u to=40u
let ioff_na = -ioff*1e9
let idd_ua = -ion*1e6
let ib_ua = i1*1e6
let ib2_ua = i2*1e6
let icore_ua = idd_ua - ib_ua - ib2_ua
let vload_v = vload
let vgs_sense_v = vsense
let cd_v = vcd
print ib_ua ib2_ua idd_ua icore_ua ioff_na vload_v vgs_sense_v cd_v
.endc
.end
