Cumbra integrator loop gains in both phases
.include ../circuits/integrator.spice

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

* Supply of the switch networks, one vcm above vdd. An operating point leaves the bootstrapped
* switches' boost capacitors open, so a closed switch's gate settles at its network supply and its
* phase level. At vdd + vcm that is one supply above a terminal at vcm, where the boost holds it.
Vnet vnet_src 0 {vdd+vcm}
Rnet vnet_src vdd_net 1

* phase levels at the network supply, phase 2 first; the control block swaps them for phase 1
Vphase2 level2 0 {vdd+vcm}
Vphase1 level1 0 0
Rp2 level2 p2 1k
Rp2d level2 p2d 1k
Rp1b level2 p1b 1k
Rp1db level2 p1db 1k
Rp1 level1 p1 1k
Rp1d level1 p1d 1k
Rp2b level1 p2b 1k
Rp2db level1 p2db 1k

* reset off, enabled, q low
Vhigh high 0 {vdd}
Vlow low 0 0
Rrstb high rstb 1k
Ren high en 1k
Rrst low rst 1k
Rpd low pd 1k
Rq low q 1k

Xbias ib1 ib2 en vdd 0 bias
Xbiasc ib1c ib2c en vdd 0 bias

* chop states, straight (c0) and crossed (c1), at the op-amp's supply and, for the input
* chopper's bootstrapped switches, at the network supply
Rc0s high c0s 1k
Rc0bs low c0bs 1k
Rc1s low c1s 1k
Rc1bs high c1bs 1k
Rc0c low c0c 1k
Rc0bc high c0bc 1k
Rc1c high c1c 1k
Rc1bc low c1bc 1k
Vnethigh nethigh 0 {vdd+vcm}
Rn0s nethigh n0s 1k
Rn0bs low n0bs 1k
Rn1s low n1s 1k
Rn1bs nethigh n1bs 1k
Rn0c low n0c 1k
Rn0bc nethigh n0bc 1k
Rn1c nethigh n1c 1k
Rn1bc low n1bc 1k

* first integrator, straight, the loop opened between the summing node and the input chopper
* 100 Mohm sets the DC level against the junction leakage of the summing node's switches, which
* drove the op-amp to a rail through 1 Tohm. Its pole lies below 300 Hz, far under the crossover.
Xnet1 vcm vcm vrefp vrefn q inn1 x1 p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd_net 0 integrator1_net
Rdc1 x1 inn1 100meg
Vinj1 amp1 inn1 dc 0 ac 1
Xchop1 vcm amp1 gp1 gn1 n0s n0bs n1s n1bs vdd_net 0 chopper
Xamp1 gp1 gn1 x1 ib1 pd c0s c0bs c1s c1bs vdd 0 opamp
Cwx1 x1 0 15f

* first integrator, crossed, its output loaded as the straight one's
Xnet1c vcm vcm vrefp vrefn q inn1c x1c p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd_net 0 integrator1_net
Rdc1c x1c inn1c 100meg
Vinj1c amp1c inn1c dc 0 ac 1
Xchop1c vcm amp1c gp1c gn1c n0c n0bc n1c n1bc vdd_net 0 chopper
Xamp1c gp1c gn1c x1c ib1c pd c0c c0bc c1c c1bc vdd 0 opamp
Cwx1c x1c 0 15f
Xnet2c x1c vcm vrefp vrefn q inn2c x2c p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd_net 0 integrator2_net
Rdc2c x2c inn2c 100meg
Cwx2c x2c 0 15f
Xamp2c vcm inn2c x2c ib2c pd vdd 0 opamp2

* second integrator, loaded by the first through its own sampling switch
Xnet2 x1 vcm vrefp vrefn q inn2 x2 p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd_net 0 integrator2_net
Rdc2 x2 inn2 100meg
Vinj2 amp2 inn2 dc 0 ac 1
Xamp2 vcm amp2 x2 ib2 pd vdd 0 opamp2
Cwx2 x2 0 15f

* comparator as the second integrator's load, held in reset
Xcmp x2 vcm low high qc qcb vdd 0 comparator

.control
set num_threads=1

* phase level, for the phase swap below
op
let vsupply = v(level2)
set supply = "$&vsupply"

* phase 2, integrating
ac dec 40 10 1g
let t1 = -v(inn1)/v(amp1)
let t1c = -v(inn1c)/v(amp1c)
let t1c_db = db(t1c)
let t1c_ph = 180/pi*cph(t1c)
meas ac ugf1c when t1c_db=0 fall=1
meas ac ph1c find t1c_ph at=$&ugf1c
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
let pm1_straight_deg = 180 + ph1
let pm1_crossed_deg = 180 + ph1c
let pm1_deg = min(pm1_straight_deg, pm1_crossed_deg)
let pm2_deg = 180 + ph2
let ugf1_mhz = ugf1/1e6
let ugf2_mhz = ugf2/1e6
let t1_100hz_db = a1_low
print pm1_straight_deg pm1_crossed_deg
print pm1_deg pm2_deg ugf1_mhz ugf2_mhz t1_100hz_db

* swap the phase levels for phase 1, holding
alter vphase2 dc = 0
alter vphase1 dc = $supply

ac dec 40 10 1g
let h1 = -v(inn1)/v(amp1)
let h1c = -v(inn1c)/v(amp1c)
let h1c_db = db(h1c)
let h1c_ph = 180/pi*cph(h1c)
meas ac ugfh1c when h1c_db=0 fall=1
meas ac phh1c find h1c_ph at=$&ugfh1c
let h2 = -v(inn2)/v(amp2)
let h1_db = db(h1)
let h2_db = db(h2)
let h1_ph = 180/pi*cph(h1)
let h2_ph = 180/pi*cph(h2)
meas ac ugfh1 when h1_db=0 fall=1
meas ac ugfh2 when h2_db=0 fall=1
meas ac phh1 find h1_ph at=$&ugfh1
meas ac phh2 find h2_ph at=$&ugfh2
let pm1_hold_straight_deg = 180 + phh1
let pm1_hold_crossed_deg = 180 + phh1c
let pm1_hold_deg = min(pm1_hold_straight_deg, pm1_hold_crossed_deg)
let pm2_hold_deg = 180 + phh2
let ugf1_hold_mhz = ugfh1/1e6
let ugf2_hold_mhz = ugfh2/1e6
print pm1_hold_straight_deg pm1_hold_crossed_deg
print pm1_hold_deg pm2_hold_deg ugf1_hold_mhz ugf2_hold_mhz
.endc
.end
