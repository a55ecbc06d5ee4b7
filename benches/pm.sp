Cumbra integrator loop gains in phase 2

* supplies, common mode and references through their source impedances
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 50
Cvcm vcm 0 100p
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 50
Crefp vrefp 0 100p
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 50
Crefn vrefn 0 100p

* switch gates held in phase 2, reset off, q low
Vhigh high 0 {vdd}
Rp2 high p2 1k
Rp2d high p2d 1k
Rp1b high p1b 1k
Rp1db high p1db 1k
Rrstb high rstb 1k
Ren high en 1k
Vlow low 0 0
Rp1 low p1 1k
Rp1d low p1d 1k
Rp2b low p2b 1k
Rp2db low p2db 1k
Rrst low rst 1k
Rpd low pd 1k
Rq low q 1k

Xbias ib1 ib2 en vdd 0 bias

* first integrator, the loop opened at the op-amp's inverting input
XCs1 top1 bot1 sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
XCi1a inn1 out1 sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
XCi1b inn1 out1 sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
XCi1c inn1 out1 sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
XCi1d inn1 out1 sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
Xref1 vrefp vrefn q p2d bot1 vdd 0 refsw
Xsin1 bot1 vcm p1d p1db vcm vdd 0 sw
Xstop11 top1 vcm p1 p1b vcm vdd 0 sw
Xstop21 top1 inn1 p2 p2b vcm vdd 0 sw
Xsrst1 out1 inn1 rst rstb vcm vdd 0 sw
Cwtop1 top1 0 10f
Cwbot1 bot1 0 15f
Cwinn1 inn1 0 10f
Cwout1 out1 0 35f
Rdc1 out1 inn1 1e12
Vinj1 amp1 inn1 dc 0 ac 1
Xamp1 vcm amp1 out1 ib1 pd vdd 0 opamp

* its load in phase 2, the second integrator's open sampling switch and Cs2a
Xsxa out1 bota_load p1d p1db vcm vdd 0 sw
XCs2a_load bota_load vcm sky130_fd_pr__cap_mim_m3_1 W=10.98 L=10.98 MF=1

* second integrator, opened the same way
XCs2a1 top2 bota sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1
XCs2a2 top2 bota sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1
XCs2b top2 botb sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1
XCi2a inn2 out2 sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1
XCi2b inn2 out2 sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1
XCi2c inn2 out2 sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1
XCi2d inn2 out2 sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1
Xsxa2 bota vcm p1d p1db vcm vdd 0 sw
Xsva2 bota vcm p2d p2db vcm vdd 0 sw
Xsvb2 botb vcm p1d p1db vcm vdd 0 sw
Xref2 vrefp vrefn q p2d botb vdd 0 refsw
Xstop12 top2 vcm p1 p1b vcm vdd 0 sw
Xstop22 top2 inn2 p2 p2b vcm vdd 0 sw
Xsrst2 out2 inn2 rst rstb vcm vdd 0 sw
Cwtop2 top2 0 5f
Cwbota bota 0 5f
Cwbotb botb 0 5f
Cwinn2 inn2 0 8f
Cwout2 out2 0 30f
Rdc2 out2 inn2 1e12
Vinj2 amp2 inn2 dc 0 ac 1
Xamp2 vcm amp2 out2 ib2 pd vdd 0 opamp

* its load, the comparator held in reset
Xcmp out2 vcm low high qc qcb vdd 0 comparator

.control
set num_threads=1
ac dec 40 10 1g

* loop gain T = -v(network side)/v(op-amp side) at each break
let t1 = -v(inn1)/v(amp1)
let t2 = -v(inn2)/v(amp2)
let t1_db = db(t1)
let t2_db = db(t2)
let t1_ph = 180/pi*cph(t1)
let t2_ph = 180/pi*cph(t2)
meas ac ugf1 when t1_db=0 fall=1
meas ac ugf2 when t2_db=0 fall=1
meas ac ph1 find t1_ph at=$&ugf1
meas ac ph2 find t2_ph at=$&ugf2
meas ac a1_low find t1_db at=100
let pm1_deg = 180 + ph1
let pm2_deg = 180 + ph2
let ugf1_mhz = ugf1/1e6
let ugf2_mhz = ugf2/1e6
let t1_100hz_db = a1_low
print pm1_deg pm2_deg ugf1_mhz ugf2_mhz t1_100hz_db
.endc
.end
