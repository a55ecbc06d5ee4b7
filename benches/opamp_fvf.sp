* Flipped voltage follower step response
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
xmb1 ib1 pref vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first integrator at rest in phase 2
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
rsw bot vcm 1.5k
cw1 out 0 20f
rdc out inn 1e12

* current step of 1 uA drawn from the common source, 1 ns edges
* The bench reaches the internal node by its flattened name, so the cell keeps no test port.
istep x1.s 0 pulse(0 1u 1u 1n 1n 2u 4u)

.save x1.s x1.d
.control
set num_threads=1
tran 0.1n 2.9u

* dip of the common source, its final shift and its overshoot past the final value
meas tran vs0 find v(x1.s) at=0.99u
meas tran vs1 find v(x1.s) at=2.85u
meas tran vsmin min v(x1.s) from=1u to=2.85u
meas tran tmin when v(x1.s)=vsmin
meas tran vsmax max v(x1.s) from=$&tmin to=2.85u
let fvf_dip_mv = 1e3*(vs0 - vsmin)
let fvf_shift_mv = 1e3*(vs1 - vs0)
let fvf_overshoot_pct = 100*(vsmax - vs1)/(vs1 - vsmin)

* settling to 0.1 mV of the final value
let err = abs(v(x1.s) - vs1)
meas tran tset when err=0.1m fall=last from=1u to=2.85u
let fvf_settle_ns = (tset - 1u)*1e9
print fvf_dip_mv fvf_shift_mv fvf_overshoot_pct fvf_settle_ns
.endc
.end
