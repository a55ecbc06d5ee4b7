Cumbra first integrator, large steps
.include ../circuits/integrator.spice
.param tclk=976.5625n

* supplies and common mode through their source impedances
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Vamp vdd_amp_src 0 {vdd}
Ramp vdd_amp_src vdd_amp 1
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 50
Cvcm vcm 0 100p

* master clock with 1 ns edges, first rising edge at 100 ns
* Start high for 50 ns, so that the operating point falls in phase 1 with the input chopper
* straight. In reset with p2 high the chop clock opens both sides, which leaves the op-amp's
* inputs and its detector node without a DC path and the operating point undefined.
Vclock clk_pre 0 pulse(0 {vdd} 100n 1n 1n {tclk/2-1n} {tclk})
Vclock_start clk_src clk_pre pwl(0 {vdd} 50n {vdd} 51n 0)
Rclock clk_src clk 50
Venable en_src 0 {vdd}
Renable en_src en 1k

* reset released late in the second cycle's phase 2
Vreset rst_src 0 pwl(0 {vdd} {100n+2*tclk-100n} {vdd} {100n+2*tclk-98n} 0)
Rreset rst_src rst_in 1k
Xirstb rst_in rstb vdd 0 inv
Xirst rstb rst vdd 0 inv
Xipd en pd vdd 0 inv

Xbias ib1 ib2 en vdd 0 bias
Xclk clk en p1 p1b p1d p1db p2 p2b p2d p2db pc vdd 0 clkgen

* Cs1's bottom plate, sampled level through a transmission gate in phase 1
* Cycle 2 takes the output from 0.9 to 0.7 V, cycle 3 steps it up to 1.1 V, cycle 4 back to 0.7 V.
Vsample sample_src 0 pwl(0 0.8 {100n+2*tclk+0.7*tclk} 0.8 {100n+2*tclk+0.7*tclk+2n} 1.6
+ {100n+3*tclk+0.7*tclk} 1.6 {100n+3*tclk+0.7*tclk+2n} 0)
Rsample sample_src sample 1k
Xsample sample bot p1d p1db vdd 0 tgate

* integrated level through the reference switch in phase 2, 1.6 V when q is high and 0 V when low
Vhigh high_src 0 1.6
Rhigh high_src high 50
Chigh high 0 100p
Vlow low_src 0 0
Rlow low_src low 50
Clow low 0 100p
Vq q_src 0 pwl(0 {vdd} {100n+3*tclk+0.2*tclk} {vdd} {100n+3*tclk+0.2*tclk+2n} 0
+ {100n+4*tclk+0.2*tclk} 0 {100n+4*tclk+0.2*tclk+2n} {vdd})
Rq q_src q 1k
Xref high low q p2d bot vdd 0 refsw
Cwbot bot 0 15f

Xcore bot vcm x1 p1 p1b p2 p2b rst rstb ib1 pd vdd_amp 0 integrator1_core

* second integrator as the load, its DAC held at vrefn
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 50
Crefp vrefp 0 100p
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 50
Crefn vrefn 0 100p
Xint2 x1 vcm vrefp vrefn 0 x2 p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ib2 pd vdd 0 integrator2
Cwx1 x1 0 15f

.save v(x1) v(p2) v(p2d) v(p1) i(vamp) v(xcore.inn)

.control
set num_threads=1
let period = 976.5625e-9
tran 0.2n 5.2u

* quiescent op-amp current over the held phase 1 before the rising step
let iq_from = 100e-9 + 3*period + 0.1*period
let iq_to = 100e-9 + 3*period + 0.45*period
meas tran iamp avg i(vamp) from=$&iq_from to=$&iq_to
let iq_ua = -iamp*1e6

* rising step in cycle 3's phase 2, falling in cycle 4's
let half = 0.9
let rise_from = 100e-9 + 3.5*period
let fall_from = 100e-9 + 4.5*period
meas tran t0_rise when v(p2d)=$&half rise=1 from=$&rise_from
meas tran t0_fall when v(p2d)=$&half rise=1 from=$&fall_from
meas tran p2_end_rise when v(p2)=$&half fall=1 from=$&t0_rise
meas tran p2_end_fall when v(p2)=$&half fall=1 from=$&t0_fall

* levels before and after each step
let before_rise = t0_rise - 5e-9
let final_rise_from = p2_end_rise - 25e-9
let final_rise_to = p2_end_rise - 5e-9
meas tran v_start_rise find v(x1) at=$&before_rise
meas tran v_final_rise avg v(x1) from=$&final_rise_from to=$&final_rise_to
let before_fall = t0_fall - 5e-9
let final_fall_from = p2_end_fall - 25e-9
let final_fall_to = p2_end_fall - 5e-9
meas tran v_start_fall find v(x1) at=$&before_fall
meas tran v_final_fall avg v(x1) from=$&final_fall_from to=$&final_fall_to

* 20-80 % slopes
let r20 = v_start_rise + 0.2*(v_final_rise - v_start_rise)
let r80 = v_start_rise + 0.8*(v_final_rise - v_start_rise)
meas tran tr20 when v(x1)=$&r20 rise=1 from=$&t0_rise
meas tran tr80 when v(x1)=$&r80 rise=1 from=$&t0_rise
let slew_rise_vus = 0.6*(v_final_rise - v_start_rise)/(tr80 - tr20)/1e6
let f20 = v_start_fall + 0.2*(v_final_fall - v_start_fall)
let f80 = v_start_fall + 0.8*(v_final_fall - v_start_fall)
meas tran tf20 when v(x1)=$&f20 fall=1 from=$&t0_fall
meas tran tf80 when v(x1)=$&f80 fall=1 from=$&t0_fall
let slew_fall_vus = 0.6*(v_start_fall - v_final_fall)/(tf80 - tf20)/1e6

* last sample outside the 1 mV band around each final level
let outside_rise = (abs(v(x1) - v_final_rise) gt 1e-3) * (time ge t0_rise) * (time le final_rise_to)
let settle_rise_ns = (vecmax(outside_rise*time) - t0_rise)*1e9
let outside_fall = (abs(v(x1) - v_final_fall) gt 1e-3) * (time ge t0_fall) * (time le final_fall_to)
let settle_fall_ns = (vecmax(outside_fall*time) - t0_fall)*1e9

let step_rise_v = v_final_rise - v_start_rise
let step_fall_v = v_final_fall - v_start_fall
print step_rise_v step_fall_v slew_rise_vus slew_fall_vus settle_rise_ns settle_fall_ns iq_ua

* output and summing-node extremes over each step's phase 2, the kick beyond the rails included
meas tran x1_max_rise_v max v(x1) from=$&t0_rise to=$&p2_end_rise
meas tran x1_min_rise_v min v(x1) from=$&t0_rise to=$&p2_end_rise
meas tran inn_max_rise_v max v(xcore.inn) from=$&t0_rise to=$&p2_end_rise
meas tran inn_min_rise_v min v(xcore.inn) from=$&t0_rise to=$&p2_end_rise
meas tran x1_max_fall_v max v(x1) from=$&t0_fall to=$&p2_end_fall
meas tran x1_min_fall_v min v(x1) from=$&t0_fall to=$&p2_end_fall
meas tran inn_max_fall_v max v(xcore.inn) from=$&t0_fall to=$&p2_end_fall
meas tran inn_min_fall_v min v(xcore.inn) from=$&t0_fall to=$&p2_end_fall

* waveform for the datasheet's step plot
wrdata integ.dat v(x1) v(p2d)
.endc
.end
