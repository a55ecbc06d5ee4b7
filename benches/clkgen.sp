* clkgen phases, currents and enable runts
.include ../cells/clkgen.spice
.include ../cells/sw.spice
.include ../cells/refsw.spice
.include ../cells/comparator.spice

* clkgen supply, metered alone
vdd vdd 0 {vdd}

* supply and bias of the loads
vddl vddl 0 {vdd}
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* master clock, first rising edge at 100 ns
.param tclk=976.5625n
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 50

* Enable: up in phase 2, then each change a few ns from a clock edge.
* Falls 2 ns after a falling edge, rises 1 ns before a rising edge, falls 0.5 ns after
* a rising edge and rises 1 ns before a falling edge.
ven en_src 0 pwl(0 0
+ {100n+3.5*tclk+5n} 0 {100n+3.5*tclk+6n} {vdd}
+ {100n+8.5*tclk+2n} {vdd} {100n+8.5*tclk+3n} 0
+ {100n+10*tclk-1n} 0 {100n+10*tclk} {vdd}
+ {100n+12*tclk+0.5n} {vdd} {100n+12*tclk+1.5n} 0
+ {100n+14.5*tclk-1n} 0 {100n+14.5*tclk} {vdd})
ren en_src en 1k

Xdut clk en p1 p1b p1d p1db p2 p2b p2d p2db pc vdd 0 clkgen

* loads: the switch and comparator gates each phase drives, plus 20 fF of wire
Xl1a vcm vcm p1 p1b vcm vddl 0 sw
Xl1b vcm vcm p1 p1b vcm vddl 0 sw
Xl1da vcm vcm p1d p1db vcm vddl 0 sw
Xl1db vcm vcm p1d p1db vcm vddl 0 sw
Xl1dc vcm vcm p1d p1db vcm vddl 0 sw
Xl2a vcm vcm p2 p2b vcm vddl 0 sw
Xl2b vcm vcm p2 p2b vcm vddl 0 sw
Xl2d vcm vcm p2d p2db vcm vddl 0 sw
Xl2ra vrefp vrefn qload p2d dac1 vddl 0 refsw
Xl2rb vrefp vrefn qload p2d dac2 vddl 0 refsw
Xlc vcm vcm pc 0 qload qloadb vddl 0 comparator
Cdac1 dac1 0 1.5p
Cdac2 dac2 0 0.125p
Cw1 p1 0 20f
Cw1b p1b 0 20f
Cw1d p1d 0 20f
Cw1db p1db 0 20f
Cw2 p2 0 20f
Cw2b p2b 0 20f
Cw2d p2d 0 20f
Cw2db p2db 0 20f
Cwpc pc 0 10f

.save v(vdd) v(clk) v(en) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(pc) i(vdd)

.control
set num_threads=1
tran 0.5n 16.7u

let tclk = 976.5625e-9
let half = 0.5 * v(vdd)[0]

* power-down: en low, clock running, cycles 1 to 3
let pd_from = 100e-9 + tclk
let pd_to = 100e-9 + 3 * tclk
meas tran ipd avg i(vdd) from=$&pd_from to=$&pd_to
let ipd_na = -ipd * 1e9

* active: cycles 5 to 7
let act_from = 100e-9 + 5 * tclk
let act_to = 100e-9 + 7 * tclk
meas tran iact avg i(vdd) from=$&act_from to=$&act_to
let iact_ua = -iact * 1e6

* edges of cycle 6
let t6 = 100e-9 + 6 * tclk
meas tran t_p1r when v(p1)=$&half rise=1 td=$&t6
meas tran t_p1dr when v(p1d)=$&half rise=1 td=$&t6
meas tran t_p1f when v(p1)=$&half fall=1 td=$&t6
meas tran t_p1df when v(p1d)=$&half fall=1 td=$&t6
meas tran t_pcr when v(pc)=$&half rise=1 td=$&t6
meas tran t_p2r when v(p2)=$&half rise=1 td=$&t6
meas tran t_p2dr when v(p2d)=$&half rise=1 td=$&t6
meas tran t_p2f when v(p2)=$&half fall=1 td=$&t6
meas tran t_p2df when v(p2d)=$&half fall=1 td=$&t6
meas tran t_pcf when v(pc)=$&half fall=1 td=$&t6

* complements, both edges
meas tran t_p1bf when v(p1b)=$&half fall=1 td=$&t6
meas tran t_p1br when v(p1b)=$&half rise=1 td=$&t6
meas tran t_p1dbf when v(p1db)=$&half fall=1 td=$&t6
meas tran t_p1dbr when v(p1db)=$&half rise=1 td=$&t6
meas tran t_p2bf when v(p2b)=$&half fall=1 td=$&t6
meas tran t_p2br when v(p2b)=$&half rise=1 td=$&t6
meas tran t_p2dbf when v(p2db)=$&half fall=1 td=$&t6
meas tran t_p2dbr when v(p2db)=$&half rise=1 td=$&t6

let gap21_ns = (t_p1r - t_p2f) * 1e9
let gap12_ns = (t_p2r - t_p1f) * 1e9
let delay_p1d_ns = (t_p1df - t_p1f) * 1e9
let delay_p2d_ns = (t_p2df - t_p2f) * 1e9
let rise_skew1_ns = abs(t_p1dr - t_p1r) * 1e9
let rise_skew2_ns = abs(t_p2dr - t_p2r) * 1e9
let p1d_to_pc_ns = (t_pcr - t_p1df) * 1e9
let pc_to_p2d_ns = (t_p2dr - t_pcr) * 1e9
let pcf_to_p2f_ns = (t_p2f - t_pcf) * 1e9

* worst complement crossing skew
let sk = vector(8)
let sk[0] = abs(t_p1bf - t_p1r)
let sk[1] = abs(t_p1br - t_p1f)
let sk[2] = abs(t_p1dbf - t_p1dr)
let sk[3] = abs(t_p1dbr - t_p1df)
let sk[4] = abs(t_p2bf - t_p2r)
let sk[5] = abs(t_p2br - t_p2f)
let sk[6] = abs(t_p2dbf - t_p2dr)
let sk[7] = abs(t_p2dbr - t_p2df)
let comp_skew_ns = vecmax(sk) * 1e9

* overlap of p1 or p1d with p2 or p2d at any time, enable edges included
let ph1 = (v(p1) gt half) + (v(p1d) gt half)
let ph2 = (v(p2) gt half) + (v(p2d) gt half)
let overlap = vecmax(ph1 * ph2)

* Shortest pulse of each phase over the run, high and low pulses alike.
* Crossings are read in turn up to the last one, so no measure runs past the end.
let min_pulse = 1
let t_start = 50e-9
foreach sig p1 p1d p2 p2d pc
  meas tran t_last when v($sig)=$&half cross=LAST
  meas tran t_cross when v($sig)=$&half cross=1 td=$&t_start
  let k = 2
  while t_cross < t_last
    let t_prev = t_cross
    meas tran t_cross when v($sig)=$&half cross=$&k td=$&t_start
    if t_cross - t_prev < min_pulse
      let min_pulse = t_cross - t_prev
    end
    let k = k + 1
  end
end
let min_pulse_ns = min_pulse * 1e9

print gap12_ns gap21_ns delay_p1d_ns delay_p2d_ns rise_skew1_ns rise_skew2_ns
print p1d_to_pc_ns pc_to_p2d_ns pcf_to_p2f_ns comp_skew_ns
print overlap min_pulse_ns iact_ua ipd_na
.endc
.end
