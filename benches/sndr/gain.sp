Cumbra op-amps' static error over the output range
vsupply vdd 0 {vdd}
vcm vcm 0 {vcm}
ven en 0 {vdd}
vpd pd 0 0
xbias ib1 ib2 en vdd 0 bias
vib1 ib1 ib1_amp 0

* a bias block of its own for the second copy of the first op-amp
xbiasc ib1c ib2c en vdd 0 bias
rib2c ib2c 0 10k

* chop states, held through resistors as the chop clock would hold them
vhigh chop_high 0 {vdd}
vlow chop_low 0 0
rc0s chop_high c0s 1k
rc0bs chop_low c0bs 1k
rc1s chop_low c1s 1k
rc1bs chop_high c1bs 1k
rc0c chop_low c0c 1k
rc0bc chop_high c0bc 1k
rc1c chop_high c1c 1k
rc1bc chop_low c1bc 1k

* inverting unity gain through 1 Gohm, so that the summing node less vcm is the static error
vdrive drive 0 {vcm}

* first op-amp straight (c0): the summing node on inn, vcm on inp
x1s vcm sum1s out1s ib1_amp pd c0s c0bs c1s c1bs vdd 0 opamp
r1sa drive sum1s 1g
r1sb sum1s out1s 1g

* First op-amp crossed (c1): the input chopper puts the summing node on inp and vcm on inn, and
* the load chopper keeps the output's sign.
x1c sum1c vcm out1c ib1c pd c0c c0bc c1c c1bc vdd 0 opamp
r1ca drive sum1c 1g
r1cb sum1c out1c 1g

* second op-amp
x2 vcm sum2 out2 ib2 pd vdd 0 opamp2
r2a drive sum2 1g
r2b sum2 out2 1g

.control
set num_threads=1
op
let ib1_ua = abs(i(vib1))*1e6
print ib1_ua
dc vdrive 0.45 1.35 0.025
let x1s = v(out1s) - v(vcm)
let e1s = v(sum1s) - v(vcm)
let x1c = v(out1c) - v(vcm)
let e1c = v(sum1c) - v(vcm)
let x2 = v(out2) - v(vcm)
let e2 = v(sum2) - v(vcm)
wrdata gain.dat x1s e1s x1c e1c x2 e2
.endc
.end
