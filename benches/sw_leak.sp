* sw well current at the ends of the node range
.include ../cells/sw.spice


vdd vdd 0 {vdd}
vsig vsig 0 {vcm}
vlow low 0 {vrefn}
vhigh high 0 {vrefp}

* own vcm source for each switch, so its well current is read alone
vcm1 vcm1 0 {vcm}
vcm2 vcm2 0 {vcm}
vcm3 vcm3 0 {vcm}
vcm4 vcm4 0 {vcm}

* closed, both ends at 0.5 V and at 1.3 V
Xclosedlow low low vdd 0 vcm1 vdd 0 sw
Xclosedhigh high high vdd 0 vcm2 vdd 0 sw

* open, one end at 0.5 V or 1.3 V and the other at vcm
Xopenlow low vsig 0 vdd vcm3 vdd 0 sw
Xopenhigh high vsig 0 vdd vcm4 vdd 0 sw

.save i(vcm1) i(vcm2) i(vcm3) i(vcm4)

.control
set num_threads=1
tran 1n 200n

* average each vcm current over the last 100 ns, positive when drawn from vcm
meas tran i1 avg i(vcm1) from=100n to=200n
meas tran i2 avg i(vcm2) from=100n to=200n
meas tran i3 avg i(vcm3) from=100n to=200n
meas tran i4 avg i(vcm4) from=100n to=200n
let ivcm_closed_0p5_na = -i1 * 1e9
let ivcm_closed_1p3_na = -i2 * 1e9
let ivcm_open_0p5_na = -i3 * 1e9
let ivcm_open_1p3_na = -i4 * 1e9
print ivcm_closed_0p5_na ivcm_closed_1p3_na ivcm_open_0p5_na ivcm_open_1p3_na
.endc
.end
