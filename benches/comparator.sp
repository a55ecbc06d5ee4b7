* comparator decision time, reset current and kickback
.include ../cells/comparator.spice
.include ../cells/refsw.spice

.param tclk=976.5625n
.param tramp=1u
.param trel=5.5u
.param tpc=6u

* Supply and reset ramp up together, so the latch powers up in reset.
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vrst rst_src 0 pwl(0 0 {tramp} {vdd} {trel} {vdd} {trel+1n} 0)
rrst rst_src rst 1k

* loads of q, on their own supply
vddl vddl 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* Reference input at vcm through the bench's 50 ohm and 100 pF. The signal input
* comes through an op-amp-like 2 kohm onto 0.25 pF, which is Ci2 in series with
* the second integrator's summing node.
vinn inn_src 0 {vcm}
rinn inn_src inn 50
cinn inn 0 100p
* input steps mid-way through the precharge: -5 mV, +1 mV, -1 mV, +5 mV, -5 mV
vinp inp_src 0 pwl(0 {vcm}
+ {tpc-0.3*tclk} {vcm} {tpc-0.3*tclk+1n} {vcm-5m}
+ {tpc+0.7*tclk} {vcm-5m} {tpc+0.7*tclk+1n} {vcm+1m}
+ {tpc+1.7*tclk} {vcm+1m} {tpc+1.7*tclk+1n} {vcm-1m}
+ {tpc+2.7*tclk} {vcm-1m} {tpc+2.7*tclk+1n} {vcm+5m}
+ {tpc+3.7*tclk} {vcm+5m} {tpc+3.7*tclk+1n} {vcm-5m})
rinp inp_src inp 2k
cinp inp 0 0.25p

* pc: high for most of phase 2, running from 1.1 us so that reset sees it toggle
vpc pc_src 0 pulse(0 {vdd} {tpc-5*tclk} 1n 1n 470n {tclk})
rpc pc_src pc 200
cpc pc 0 10f

Xdut inp inn pc rst q qb vdd 0 comparator

* two reference switches and wire on q
Xl1 vrefp vrefn q 0 dac1 vddl 0 refsw
Xl2 vrefp vrefn q 0 dac2 vddl 0 refsw
Cwq q 0 15f

.save v(vddl) v(inp) v(inp_src) v(pc) v(q) v(qb) v(rst) i(vdd)

.control
set num_threads=1
tran 0.2n 10.5u

let tclk = 976.5625e-9
let tpc = 6e-6
let half = 0.5 * v(vddl)[0]

* reset current: rst high, pc toggling, after the ramp
meas tran irst avg i(vdd) from=2e-6 to=5e-6
let iq_reset_na = -irst * 1e9

* q during reset, worst distance from vss
meas tran q_reset_max max v(q) from=1e-6 to=5.5e-6

* decisions: cycle 0 at -5 mV, 1 at +1 mV, 2 at -1 mV, 3 at +5 mV
let c1 = tpc + tclk
let c2 = tpc + 2 * tclk
let c3 = tpc + 3 * tclk
meas tran t_pc1 when v(pc)=$&half rise=1 td=$&c1
meas tran t_q1 when v(q)=$&half rise=1 td=$&c1
meas tran t_pc2 when v(pc)=$&half rise=1 td=$&c2
meas tran t_q2 when v(q)=$&half fall=1 td=$&c2
let t_up_ns = (t_q1 - t_pc1) * 1e9
let t_down_ns = (t_q2 - t_pc2) * 1e9
let t_decide_ns = t_up_ns
if t_down_ns > t_up_ns
  let t_decide_ns = t_down_ns
end

* decisions at 5 mV, read at the end of each cycle
let s0 = tpc + 0.6 * tclk
let s3 = tpc + 3.6 * tclk
meas tran q_neg_v find v(q) at=$&s0
meas tran q_pos_v find v(q) at=$&s3
let q_neg = q_neg_v gt half
let q_pos = q_pos_v gt half

* clocked supply current, four whole cycles
let a_from = tpc
let a_to = tpc + 4 * tclk
meas tran iclk avg i(vdd) from=$&a_from to=$&a_to
let iavg_ua = -iclk * 1e6

* kickback at the signal input during the +1 mV decision
let kick = abs(v(inp) - v(inp_src))
let k_to = c1 + 20e-9
meas tran kick_max max kick from=$&c1 to=$&k_to
let kickback_mv = kick_max * 1e3

print t_up_ns t_down_ns t_decide_ns q_pos q_neg
print iq_reset_na q_reset_max iavg_ua kickback_mv
.endc
.end
