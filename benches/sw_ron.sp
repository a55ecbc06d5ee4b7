* sw on-resistance over the node range
.include ../cells/sw.spice


vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* closed switch swept over its node range with 1 mV across
vnode a 0 0.9
vdrop a b0 DC 1m
vsense b0 b 0
X1 a b vdd 0 vcm vdd 0 sw

.control
set num_threads=1
dc vnode 0.5 1.3 0.01

* convert the sense current to kohm
let ron = -1e-6 / i(vsense)
meas dc ron_0p5_kohm find ron at=0.5
meas dc ron_0p7_kohm find ron at=0.7
meas dc ron_0p9_kohm find ron at=0.9
meas dc ron_1p1_kohm find ron at=1.1
meas dc ron_1p3_kohm find ron at=1.3

* report the worst point between 0.6 and 1.2 V
let window = ron * (v(a) ge 0.595) * (v(a) le 1.205)
let ron_max_kohm = vecmax(window)
print ron_max_kohm
.endc
.end
