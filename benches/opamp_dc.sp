* Op-amp DC window under the input kick
.include ../cells/opamp.spice


* bench supply for the bias mirrors
vbench vbench 0 {vdd}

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

* common mode through its source impedance
vcmsrc vcmsrc 0 {vcm}
rcm vcmsrc vcm 50
ccm vcm 0 100p

* instance at rest in its integrator feedback
vdd0 vdd0 0 {vdd}
xmb0 ib0m pref vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vib0 ib0m ib0 0
vpd0 pd0 0 0
x0 vcm inn0 out0 ib0 pd0 c0 c0b c1 c1b vdd0 0 opamp
rfb0 out0 inn0 10meg
xci0a inn0 out0 sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci0b inn0 out0 sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci0c inn0 out0 sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci0d inn0 out0 sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci0e inn0 out0 sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci0f inn0 out0 sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci0g inn0 out0 sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci0h inn0 out0 sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcs0 inn0 bot0 sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcs0b inn0 bot0 sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
rsw0 bot0 vcm 1.5k
cw0 out0 0 20f

* instances with inn kicked by +0.3 and -0.3 V while a servo holds out at vcm
* Hold the first-stage output at its rest level as well, because during a slew the pair's current flows into Cc there.
vddp vddp 0 {vdd}
xmbp ibp pref vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpdp pdp 0 0
xp vcm innp outp ibp pdp c0 c0b c1 c1b vddp 0 opamp
vkp innp 0 {vcm+0.3}
vsp outp 0 {vcm}
exp xp.x 0 x0.x 0 1

vddn vddn 0 {vdd}
xmbn ibn pref vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpdn pdn 0 0
xn vcm innn outn ibn pdn c0 c0b c1 c1b vddn 0 opamp
vkn innn 0 {vcm-0.3}
vsn outn 0 {vcm}
exn xn.x 0 x0.x 0 1

* powered-down instance, its bias mirror off as in the bias block
vddz vddz 0 {vdd}
xmbz ibz vbench vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpdz pdz 0 {vdd}
xz vcm innz outz ibz pdz c0 c0b c1 c1b vddz 0 opamp
rfbz outz innz 10meg
cwz outz 0 20f

.save vdd0#branch vib0#branch vddz#branch out0 x0.s x0.d xp.s xp.d xn.s xn.d
.control
set num_threads=1
op

* vds minus vdsat of shunt and follower
let sh_rest_mv = 1e3*(v(x0.s) - @m.x0.xmsh.msky130_fd_pr__nfet_01v8[vdsat])
let fo_rest_mv = 1e3*(v(x0.d) - v(x0.s) - @m.x0.xmf.msky130_fd_pr__nfet_01v8[vdsat])
let sh_kickp_mv = 1e3*(v(xp.s) - @m.xp.xmsh.msky130_fd_pr__nfet_01v8[vdsat])
let fo_kickp_mv = 1e3*(v(xp.d) - v(xp.s) - @m.xp.xmf.msky130_fd_pr__nfet_01v8[vdsat])
let sh_kickn_mv = 1e3*(v(xn.s) - @m.xn.xmsh.msky130_fd_pr__nfet_01v8[vdsat])
let fo_kickn_mv = 1e3*(v(xn.d) - v(xn.s) - @m.xn.xmf.msky130_fd_pr__nfet_01v8[vdsat])
let vs_rest_mv = 1e3*v(x0.s)
let vd_rest_mv = 1e3*v(x0.d)
let ishunt_rest_ua = 1e6*@m.x0.xmsh.msky130_fd_pr__nfet_01v8[id]
let ishunt_kickn_ua = 1e6*@m.xn.xmsh.msky130_fd_pr__nfet_01v8[id]
let ishunt_kickp_ua = 1e6*@m.xp.xmsh.msky130_fd_pr__nfet_01v8[id]
let vout_rest_mv = 1e3*v(out0)
print sh_rest_mv fo_rest_mv sh_kickp_mv fo_kickp_mv sh_kickn_mv fo_kickn_mv
print vs_rest_mv vd_rest_mv ishunt_rest_ua ishunt_kickp_ua ishunt_kickn_ua vout_rest_mv

* small-signal figures at rest
let gm_pair_us = 1e6*@m.x0.xm2.msky130_fd_pr__nfet_01v8[gm]
let gm_load_us = 1e6*@m.x0.xmla.msky130_fd_pr__pfet_01v8[gm]
let gm_pout_us = 1e6*@m.x0.xmpo.msky130_fd_pr__pfet_01v8[gm]
let gm_nout_us = 1e6*@m.x0.xmno.msky130_fd_pr__nfet_01v8[gm]
let iout_ua = 1e6*@m.x0.xmno.msky130_fd_pr__nfet_01v8[id]
let cgg_pair_ff = 1e15*@m.x0.xm2.msky130_fd_pr__nfet_01v8[cgg]
let cgg_pout_ff = 1e15*@m.x0.xmpo.msky130_fd_pr__pfet_01v8[cgg]
let cgg_nout_ff = 1e15*@m.x0.xmno.msky130_fd_pr__nfet_01v8[cgg]
print gm_pair_us gm_load_us gm_pout_us gm_nout_us iout_ua cgg_pair_ff cgg_pout_ff cgg_nout_ff

* supply currents from a transient once settled
tran 10n 6u
meas tran idd0 avg vdd0#branch from=4u to=6u
meas tran ib0 avg vib0#branch from=4u to=6u
meas tran iddz avg vddz#branch from=4u to=6u
let iq_ua = 1e6*(ib0 - idd0)
let ipd_na = -1e9*iddz
print iq_ua ipd_na
.endc
.end
