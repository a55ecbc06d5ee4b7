* Op-amp loop gain in both integrators, phase 2
.include ../cells/opamp.spice


* supplies and common mode
vbench vbench 0 {vdd}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vcmsrc vcmsrc 0 {vcm}
rcm vcmsrc vcm 50
ccm vcm 0 100p
vpd pd 0 0

* bias current as the bias block measured it, 1.00, 0.74 and 1.32 uA at 27, -40 and 85 C
bref pref 0 I = 1e-6*(0.881083 + 0.0040508*temper + 1.3093e-5*temper*temper)
xmref pref pref vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb1 ib1 pref vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 ib2 pref vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first integrator: Ci1 6 pF, Cs1 1.5 pF to its driven plate, Cs2a through its switch
x1 vcm inn1 outa1 ib1 pd vdd1 0 opamp
xci1a inn1 outn1 sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci1b inn1 outn1 sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci1c inn1 outn1 sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci1d inn1 outn1 sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcs1 inn1 bot1 sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
rsw1 bot1 vcm 1.5k
xcs2a outs1 vcm sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
rs2a outn1 outs1 1k
cw1 outn1 0 20f
cwi1 inn1 0 10f

* second integrator: Ci2 0.5 pF, Cs2a and Cs2b 0.375 pF, comparator and wire on out
x2 vcm inn2 outa2 ib2 pd vdd2 0 opamp
xci2 inn2 outn2 sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcs2 inn2 bot2 sky130_fd_pr__cap_mim_m3_1 W=13.45 L=13.45 MF=1
rsw2 bot2 vcm 1.5k
cw2 outn2 0 45f
cwi2 inn2 0 8f

* DC paths that hold inn at out without touching the loop above a fraction of a hertz
rdc1 outn1 inn1 1e12
rdc2 outn2 inn2 1e12

* loop probes at each output: series voltage and shunt current injection
vinj1 outn1 outa1 dc 0 ac 1
iinj1 0 outn1 dc 0 ac 0
vinj2 outn2 outa2 dc 0 ac 1
iinj2 0 outn2 dc 0 ac 0

.save outa1 outn1 inn1 outa2 outn2 inn2 vinj1#branch vinj2#branch
.control
set num_threads=1

* voltage injection, then current injection
ac dec 20 0.1 1g
alter @vinj1[acmag]=0
alter @vinj2[acmag]=0
alter @iinj1[acmag]=1
alter @iinj2[acmag]=1
ac dec 20 0.1 1g

* loop gain from both injections
let tv1 = -ac1.v(outa1)/ac1.v(outn1)
let il1 = -vinj1#branch
let ti1 = -il1/(il1 + 1)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
let tv2 = -ac1.v(outa2)/ac1.v(outn2)
let il2 = -vinj2#branch
let ti2 = -il2/(il2 + 1)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)

* open-loop gain of the op-amp itself
let a1db = db(ac1.v(outa1)/ac1.v(inn1))

meas ac ugf1 when t1db=0 fall=1
meas ac ph1 find t1ph at=ugf1
meas ac ugf2 when t2db=0 fall=1
meas ac ph2 find t2ph at=ugf2
meas ac t1_lf find t1db at=1
meas ac a0 find a1db at=0.1
let pm_deg = 180 + ph1
let pm2_deg = 180 + ph2
let ugf_mhz = ugf1/1e6
let ugf2_mhz = ugf2/1e6
let a0_db = a0
let tlow_db = t1_lf
print pm_deg ugf_mhz a0_db tlow_db pm2_deg ugf2_mhz

* loop gain for the datasheet's plot
wrdata opamp_loop.dat t1db t1ph
.endc
.end
