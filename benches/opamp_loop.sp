* Op-amp loop gain in the first integrator, phase 2, both chop states
.include ../cells/opamp.spice

* supplies and common mode
vbench vbench 0 {vdd}
vdds vdds 0 {vdd}
vddc vddc 0 {vdd}
vcmsrc vcmsrc 0 {vcm}
rcm vcmsrc vcm 50
ccm vcm 0 100p
vpd pd 0 0

* bias current of the flattened bias block, 0.90, 1.00 and 1.10 uA at -40, 27 and 85 C
bref pref 0 I = 1e-6*(0.9577 + 1.51662e-3*temper + 1.8528e-6*temper*temper)
xmref pref pref vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbs ibs pref vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbc ibc pref vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* chop states held through resistors, straight (c0) and crossed (c1)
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

* straight: summing node on inn
xs vcm sums outas ibs pd c0s c0bs c1s c1bs vdds 0 opamp
xcisa sums outns sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcisb sums outns sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcisc sums outns sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcisd sums outns sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcise sums outns sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcisf sums outns sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcisg sums outns sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcish sums outns sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcssa sums bots sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcssb sums bots sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
rsws bots vcm 750
xcs2s outss vcm sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
rs2s outns outss 1k
cws outns 0 30f
cwis sums 0 25f
rdcs outns sums 1e12

* crossed: summing node on inp
xc sumc vcm outac ibc pd c0c c0bc c1c c1bc vddc 0 opamp
xcica sumc outnc sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcicb sumc outnc sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcicc sumc outnc sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcicd sumc outnc sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcice sumc outnc sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcicf sumc outnc sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcicg sumc outnc sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcich sumc outnc sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcsca sumc botc sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcscb sumc botc sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
rswc botc vcm 750
xcs2c outsc vcm sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
rs2c outnc outsc 1k
cwc outnc 0 30f
cwic sumc 0 25f
rdcc outnc sumc 1e12

* loop probes at each output: series voltage and shunt current injection
vinjs outns outas dc 0 ac 1
iinjs 0 outns dc 0 ac 0
vinjc outnc outac dc 0 ac 1
iinjc 0 outnc dc 0 ac 0

.save outas outns sums outac outnc sumc vinjs#branch vinjc#branch
.control
set num_threads=1

* voltage injection, then current injection
ac dec 20 0.1 1g
alter @vinjs[acmag]=0
alter @vinjc[acmag]=0
alter @iinjs[acmag]=1
alter @iinjc[acmag]=1
ac dec 20 0.1 1g

* loop gain from both injections
let tvs = -ac1.v(outas)/ac1.v(outns)
let ils = -vinjs#branch
let tis = -ils/(ils + 1)
let ts = (tvs*tis - 1)/(tvs + tis + 2)
let tsdb = db(ts)
let tsph = 180/pi*cph(ts)
let tvc = -ac1.v(outac)/ac1.v(outnc)
let ilc = -vinjc#branch
let tic = -ilc/(ilc + 1)
let tc = (tvc*tic - 1)/(tvc + tic + 2)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)

* open-loop gain of the op-amp itself
let ads = db(ac1.v(outas)/ac1.v(sums))
let adc = db(ac1.v(outac)/ac1.v(sumc))

meas ac ugfs when tsdb=0 fall=1
meas ac phs find tsph at=ugfs
meas ac ugfc when tcdb=0 fall=1
meas ac phc find tcph at=ugfc
meas ac a0s find ads at=0.1
meas ac a0c find adc at=0.1
let pm_straight_deg = 180 + phs
let pm_crossed_deg = 180 + phc
let pm_deg = min(pm_straight_deg, pm_crossed_deg)
let ugf_mhz = min(ugfs, ugfc)/1e6
let a0_db = min(a0s, a0c)
print pm_straight_deg pm_crossed_deg pm_deg ugf_mhz a0_db

* loop gain for the datasheet's plot
wrdata opamp_loop.dat tsdb tsph
.endc
.end
