* Op-amp slew and settling with only inn stepping
.include ../cells/opamp.spice


* supplies and common mode
vbench vbench 0 {vdd}
vdd1 vdd1 0 {vdd}
vcmsrc vcmsrc 0 {vcm}
rcm vcmsrc vcm 50
ccm vcm 0 100p
vpd pd 0 0

* straight chop state, held through resistors
vchophigh chop_high 0 {vdd}
vchoplow chop_low 0 0
rc0 chop_high c0 1k
rc0b chop_low c0b 1k
rc1 chop_low c1 1k
rc1b chop_high c1b 1k

* bias current of the flattened bias block, 0.90, 1.00 and 1.10 uA at -40, 27 and 85 C
bref pref 0 I = 1e-6*(0.9577 + 1.51662e-3*temper + 1.8528e-6*temper*temper)
xmref pref pref vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb1 ib1m pref vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vib ib1m ib1 0

* first integrator in phase 2
x1 vcm inn out ib1 pd c0 c0b c1 c1b vdd1 0 opamp
xci1a inn out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci1b inn out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci1c inn out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci1d inn out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci1e inn out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci1f inn out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci1g inn out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci1h inn out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcs1 inn bot sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcs1b inn bot sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcs2a outs vcm sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
rs2a out outs 1k
cw1 out 0 20f
cwi1 inn 0 10f

* DC divider that rests out at 1.1 V and is open on the scale of the steps
vrest rest 0 0.7
rdc1 out inn 1e12
rdc2 inn rest 1e12

* bottom plate of Cs1 stepped 0 to 1.6 V and back through the switch, 2 ns edges
vstep stepsrc 0 pwl(0 0 3u 0 3.002u 1.6 5u 1.6 5.002u 0)
rsw stepsrc bot 1.5k

.save out inn vdd1#branch vib#branch
.control
set num_threads=1
tran 0.2n 7u

* quiescent current before the first step
meas tran idd avg vdd1#branch from=2.5u to=2.95u
meas tran ibq avg vib#branch from=2.5u to=2.95u
let iq_ua = 1e6*(ibq - idd)

* levels before each step
meas tran vhi find v(out) at=2.99u
meas tran vlo find v(out) at=4.99u
let vspan = vhi - vlo
let v20f = vhi - 0.2*vspan
let v80f = vhi - 0.8*vspan
let v20r = vlo + 0.2*vspan
let v80r = vlo + 0.8*vspan
meas tran tf20 when v(out)=$&v20f fall=1 from=3u
meas tran tf80 when v(out)=$&v80f fall=1 from=3u
meas tran tr20 when v(out)=$&v20r rise=1 from=5u
meas tran tr80 when v(out)=$&v80r rise=1 from=5u
let slew_fall_vus = 0.6*vspan/(tf80 - tf20)/1e6
let slew_rise_vus = 0.6*vspan/(tr80 - tr20)/1e6

* settling to 1 mV of the final value, taken just before the next step
meas tran vendf find v(out) at=4.99u
meas tran vendr find v(out) at=6.99u
let ef = abs(v(out) - vendf)
let er = abs(v(out) - vendr)
meas tran tsf when ef=1m fall=last from=3u to=4.99u
meas tran tsr when er=1m fall=last from=5u to=6.99u
let settle_fall_ns = (tsf - 3u)*1e9
let settle_rise_ns = (tsr - 5u)*1e9
let step_fall_mv = 1e3*vspan
let kick_fall_mv = 1e3*(vecmax(v(inn)) - 0.9)
print slew_rise_vus slew_fall_vus settle_rise_ns settle_fall_ns iq_ua step_fall_mv
.endc
.end
