* Op-amp noise in the first integrator, phase 2
.include ../cells/opamp.spice


* supplies and common mode, bench resistors kept noiseless
vbench vbench 0 {vdd}
vdd1 vdd1 0 {vdd}
vcmsrc vcmsrc 0 {vcm}
rcm vcmsrc vcm 50 noisy=0
ccm vcm 0 100p
vpd pd 0 0

* bias current as the bias block measured it, 1.00, 0.74 and 1.32 uA at 27, -40 and 85 C
bref pref 0 I = 1e-6*(0.881083 + 0.0040508*temper + 1.3093e-5*temper*temper)
xmref pref pref vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb1 ib1 pref vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* absolute temperature as a node, for the formula below
btk tk 0 V = temper + 273.15
rtk tk 0 1meg noisy=0

* noise input in series with inp
vnin inp vcm dc 0 ac 1

* first integrator in phase 2
x1 inp inn out ib1 pd vdd1 0 opamp
xci1a inn out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci1b inn out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci1c inn out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci1d inn out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcs1 inn bot sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
rsw bot vcm 1.5k noisy=0
xcs2a outs vcm sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
rs2a out outs 1k noisy=0
cw1 out 0 20f
cwi1 inn 0 10f
rdc out inn 1e12 noisy=0

.control
set num_threads=1

* absolute temperature from the operating point
op
let tkel = v(tk)

* closed-loop gain from inp, which is 1/beta
ac dec 10 100 1k
meas ac g1k find vm(out) at=1k
let beta = 1/g1k

* flicker and white noise in the signal band
noise v(out) vnin dec 50 20 4k
let vn_inband_uv = 1e6*noise2.inoise_total
print vn_inband_uv

* op-amp noise sampled at the end of phase 2, folded into the band
noise v(out) vnin dec 20 1k 1g
let vn_sampled_uv = 1e6*noise4.onoise_total*ac1.beta/sqrt(128)

* the same term from 4kT beta (1 + alpha)/(3 Cc OSR) with alpha 0.5 and Cc 0.73 pF
let vn_formula_uv = 1e6*sqrt(4*1.380649e-23*op1.tkel*ac1.beta*1.5/(3*0.73e-12*128))
let beta_fb = ac1.beta
print vn_sampled_uv vn_formula_uv beta_fb

* in-band and sampled terms together, as the model adds them
let vn_total_uv = sqrt(noise2.vn_inband_uv^2 + vn_sampled_uv^2)
print vn_total_uv
.endc
.end
