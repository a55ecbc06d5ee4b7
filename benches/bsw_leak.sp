* bsw terminal currents at the ends of the input range
.include ../cells/bsw.spice
.param tclk=976.5625n

vdd vdd 0 {vdd}

* closed once at 0.5 us after one open phase that charges the boost, then held closed
von on 0 pwl(0 0 500n 0 501n {vdd})
vonb onb 0 pwl(0 {vdd} 500n {vdd} 501n 0)

* own source at each terminal, so each current is read alone
vclosedlowa cla 0 {vrefn}
vclosedlowb clb 0 {vrefn}
vclosedhigha cha 0 {vrefp}
vclosedhighb chb 0 {vrefp}
vopenlowa ola 0 {vrefn}
vopenlowb olb 0 {vrefp}
vopenhigha oha 0 {vrefp}
vopenhighb ohb 0 {vrefn}

* closed, both ends at 0.5 V and at 1.3 V
Xclosedlow cla clb on onb vdd 0 bsw
Xclosedhigh cha chb on onb vdd 0 bsw

* open, a at one end of the range and b at the other, as the input switch sits in phase 2
Xopenlow ola olb 0 vdd vdd 0 bsw
Xopenhigh oha ohb 0 vdd vdd 0 bsw

* closed for good, as in power-down, so the operating point gives the level the boost leaks to
vrestlow rla 0 {vrefn}
vresthigh rha 0 {vrefp}
Xrestlow rla rla vdd 0 vdd 0 bsw
Xresthigh rha rha vdd 0 vdd 0 bsw

.save v(xclosedlow.g) v(xclosedhigh.g) v(xrestlow.g) v(xresthigh.g) v(xrestlow.t) v(xresthigh.t) i(vclosedlowa) i(vclosedlowb) i(vclosedhigha) i(vclosedhighb)
+ i(vopenlowa) i(vopenlowb) i(vopenhigha) i(vopenhighb)

.control
set num_threads=1
tran 1n 1.5u

* average each terminal current over the last 0.5 us, positive when drawn from the source
meas tran i1 avg i(vclosedlowa) from=1u to=1.5u
meas tran i2 avg i(vclosedlowb) from=1u to=1.5u
meas tran i3 avg i(vclosedhigha) from=1u to=1.5u
meas tran i4 avg i(vclosedhighb) from=1u to=1.5u
meas tran i5 avg i(vopenlowa) from=1u to=1.5u
meas tran i6 avg i(vopenlowb) from=1u to=1.5u
meas tran i7 avg i(vopenhigha) from=1u to=1.5u
meas tran i8 avg i(vopenhighb) from=1u to=1.5u
let iclosed_0p5_na = -(i1 + i2) * 1e9
let iclosed_1p3_na = -(i3 + i4) * 1e9
let iopen_a0p5_na = -i5 * 1e9
let iopen_b1p3_na = -i6 * 1e9
let iopen_a1p3_na = -i7 * 1e9
let iopen_b0p5_na = -i8 * 1e9
let leak_max_na = max(max(max(abs(iclosed_0p5_na), abs(iclosed_1p3_na)), max(abs(iopen_a0p5_na), abs(iopen_b1p3_na))), max(abs(iopen_a1p3_na), abs(iopen_b0p5_na)))
print iclosed_0p5_na iclosed_1p3_na iopen_a0p5_na iopen_b1p3_na iopen_a1p3_na iopen_b0p5_na leak_max_na

* gate drive left after 1 us closed
meas tran vg_low find v(xclosedlow.g) at=1.5u
meas tran vg_high find v(xclosedhigh.g) at=1.5u
let vgs_low_v = vg_low - 0.5
let vgs_high_v = vg_high - 1.3
print vgs_low_v vgs_high_v

* rest level of the switches held closed, from the operating point at the start
meas tran g_rest_low find v(xrestlow.g) at=0
meas tran g_rest_high find v(xresthigh.g) at=0
meas tran t_rest_high find v(xresthigh.t) at=0
let grest_low_v = g_rest_low
let grest_high_v = g_rest_high
print grest_low_v grest_high_v t_rest_high
.endc
.end
