* refsw on-resistance, settling, break-before-make and power-down current
.include ../cells/refsw.spice

.param tclk=976.5625n
.param t0=500n

* refsw supply, metered alone
vdd vdd 0 {vdd}

* references through the bench's 50 ohm and 100 pF
vrefp_src vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp 50
crefp vrefp 0 100p
vrefn_src vrefn_src 0 {vrefn}
rrefn vrefn_src vrefn 50
crefn vrefn 0 100p

* p2d as clkgen drives it, high for most of phase 2
vp2d p2d_src 0 pulse(0 {vdd} {t0} 1n 1n 470n {tclk})
rp2d p2d_src p2d 200

* Decision: one setting well ahead of each of the first two edges, then changes at
* -0.5 ns and +0.3 ns from a rising edge, mid-phase, at the falling edge and a 2 ns
* glitch while p2d is high. It rests at 0 from cycle 8, as in reset.
vq q_src 0 pwl(0 {vdd}
+ {t0+tclk-100n} {vdd} {t0+tclk-99n} 0
+ {t0+2*tclk-100n} 0 {t0+2*tclk-99n} {vdd}
+ {t0+3*tclk-1n} {vdd} {t0+3*tclk} 0
+ {t0+4*tclk-0.2n} 0 {t0+4*tclk+0.8n} {vdd}
+ {t0+5*tclk+200n} {vdd} {t0+5*tclk+201n} 0
+ {t0+6*tclk+470n} 0 {t0+6*tclk+471n} {vdd}
+ {t0+7*tclk+1n} {vdd} {t0+7*tclk+2n} 0 {t0+7*tclk+3n} 0 {t0+7*tclk+4n} {vdd}
+ {t0+8*tclk-100n} {vdd} {t0+8*tclk-99n} 0)
rq q_src q 1k

Xdut vrefp vrefn q p2d out vdd 0 refsw

* Cs1 bottom plate and wire
cdac out 0 1.5p
cwout out 0 15f

* on-resistance: closed switches with 1 mV across, at the ideal references
vddr vddr 0 {vdd}
vrp rp 0 {vrefp}
vdropp rp outp0 DC 1m
vsensep outp0 outp 0
Xonp rp 0 vddr vddr outp vddr 0 refsw
vrn rn 0 {vrefn}
vdropn rn outn0 DC 1m
vsensen outn0 outn 0
Xonn 0 rn 0 vddr outn vddr 0 refsw

.save v(vdd) v(p2d) v(q) v(out) v(vrefp) v(vrefn) v(xdut.gpb) v(xdut.gn) i(vdd) i(vsensep) i(vsensen)

.control
set num_threads=1
op
let ron_p_kohm = -1e-6 / i(vsensep)
let ron_n_kohm = -1e-6 / i(vsensen)
print ron_p_kohm ron_n_kohm

tran 0.1n 9.4u

let tclk = 976.5625e-9
let t0 = 500e-9
let half = 0.5 * v(vdd)[0]

* settling onto Cs1 from the other reference, to 1 mV of the local reference
let e_n = abs(v(out) - v(vrefn))
let e_p = abs(v(out) - v(vrefp))
let r1 = t0 + tclk
let r2 = t0 + 2 * tclk
meas tran t_r1 when v(p2d)=$&half rise=1 td=$&r1
meas tran t_r2 when v(p2d)=$&half rise=1 td=$&r2
let win1 = (time gt t_r1) * (time lt (t_r1 + 460e-9))
let win2 = (time gt t_r2) * (time lt (t_r2 + 460e-9))
let last_n = vecmax(win1 * (e_n gt 1e-3) * time)
let last_p = vecmax(win2 * (e_p gt 1e-3) * time)
let settle_n_ns = (last_n - t_r1) * 1e9
let settle_p_ns = (last_p - t_r2) * 1e9

* Break-before-make: each switch counts as on from 0.3 V of gate drive, below threshold.
let on_p = (v(vrefp) - v(xdut.gpb)) gt 0.3
let on_n = (v(xdut.gn) - v(vrefn)) gt 0.3
let both = on_p * on_n
meas tran overlap integ both from=0 to=9.4e-6
let bbm_overlap_ns = overlap * 1e9

* shortest dead time on a q change while p2d is high (cycle 5)
let r5 = t0 + 5 * tclk + 200e-9
meas tran t_poff when v(xdut.gpb)=$&half rise=1 td=$&r5
meas tran t_non when v(xdut.gn)=$&half rise=1 td=$&r5
let dead_ns = (t_non - t_poff) * 1e9

* power-down: p2d low and q at 0, before the edge of cycle 9
let i_from = t0 + 9 * tclk - 400e-9
let i_to = t0 + 9 * tclk - 20e-9
meas tran ipd avg i(vdd) from=$&i_from to=$&i_to
let ipd_na = -ipd * 1e9

print settle_p_ns settle_n_ns bbm_overlap_ns dead_ns ipd_na
.endc
.end
