Cumbra op-amps' static error over the output range
vsupply vdd 0 {vdd}
vcm vcm 0 {vcm}
ven en 0 {vdd}
vpd pd 0 0
xbias ib1 ib2 en vdd 0 bias
vib1 ib1 ib1_amp 0

* inverting unity gain through 1 Gohm, so that inn - vcm is the static error at each output level
vdrive drive 0 {vcm}
x1 vcm inn1 out1 ib1_amp pd vdd 0 opamp
r1a drive inn1 1g
r1b inn1 out1 1g
x2 vcm inn2 out2 ib2 pd vdd 0 opamp2
r2a drive inn2 1g
r2b inn2 out2 1g

.control
set num_threads=1
op
let ib1_ua = abs(i(vib1))*1e6
print ib1_ua
dc vdrive 0.45 1.35 0.025
let x1 = v(out1) - v(vcm)
let e1 = v(inn1) - v(vcm)
let x2 = v(out2) - v(vcm)
let e2 = v(inn2) - v(vcm)
wrdata gain.dat x1 e1 x2 e2
.endc
.end
