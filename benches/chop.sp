Cumbra first integrator, offset rejection by chopping
.include ../circuits/integrator.spice
.param tclk=976.5625n

* supplies and common mode through their source impedances
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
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
Xipd en pd vdd 0 inv

Xbias ib1 ib2 en vdd 0 bias
Xclk clk en p1 p1b p1d p1db p2 p2b p2d p2db pc vdd 0 clkgen

* integrators' reset released late in the second cycle's phase 2, as in the integ bench
Vreset rst_src 0 pwl(0 {vdd} {100n+2*tclk-100n} {vdd} {100n+2*tclk-98n} 0)
Rreset rst_src rst_in 1k
Xirstb rst_in rstb vdd 0 inv
Xirst rstb rst vdd 0 inv

* chop clock held in reset for the reference copies
* Their chop clock sees one phase-2 pulse at start-up and none after, so the straight switches
* close once with a boost and then stay closed.
Vhold hold_src 0 {vdd}
Rhold hold_src hold 1k
Vhp2 hp2_src 0 pwl(0 0 60n 0 61n {vdd} 80n {vdd} 81n 0)
Rhp2 hp2_src hp2 1k
Vhp2b hp2b_src 0 pwl(0 {vdd} 60n {vdd} 61n 0 80n 0 81n {vdd})
Rhp2b hp2b_src hp2b 1k

* Cs1's bottom plate held at vcm, so that no DAC charge moves
Vbot bot_src 0 {vcm}
Rbot bot_src bot 50
Cbot bot 0 100p

* Four copies of the first integrator: chopped or held, with 20 mV or none in series with the
* op-amp's inp behind the input chopper, where the op-amp's own offset sits.
.subckt chopcopy bot vcm out p1 p1b p2 p2b rst rstb chp2 chp2b chrst ib pd vdd vss vos=0
Xsum bot vcm inn out p1 p1b p2 p2b rst rstb vdd vss integrator1_sum
Xchopgen p1 p1b chp2 chp2b chrst c0 c0b c1 c1b vdd vss chopgen
Xchop vcm inn gp gn c0 c0b c1 c1b vdd vss chopper
Voffset gp gpo {vos}
Xamp gpo gn out ib pd c0 c0b c1 c1b vdd vss opamp
XCs2a outs vcm sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
Rs2a out outs 1k
Cwout out vss 15f
.ends

Xchop20 bot vcm xc20 p1 p1b p2 p2b rst rstb p2 p2b rst ib1 pd vdd 0 chopcopy vos=20m
Xchop0 bot vcm xc0 p1 p1b p2 p2b rst rstb p2 p2b rst ib1 pd vdd 0 chopcopy vos=0
Xheld20 bot vcm xh20 p1 p1b p2 p2b rst rstb hp2 hp2b hold ib1 pd vdd 0 chopcopy vos=20m
Xheld0 bot vcm xh0 p1 p1b p2 p2b rst rstb hp2 hp2b hold ib1 pd vdd 0 chopcopy vos=0

.save v(xc20) v(xc0) v(xh20) v(xh0) v(p1) v(xchop0.c1) v(xchop0.c0)

.control
set num_threads=1
let period = 976.5625e-9
tran 1n 10.4u

* x1 held in phase 1, over six cycles from the first swap
let from_a = 100e-9 + 3*period + 0.40*period
let to_a = 100e-9 + 3*period + 0.45*period
let from_b = 100e-9 + 9*period + 0.40*period
let to_b = 100e-9 + 9*period + 0.45*period
meas tran c20a avg v(xc20) from=$&from_a to=$&to_a
meas tran c20b avg v(xc20) from=$&from_b to=$&to_b
meas tran c0a avg v(xc0) from=$&from_a to=$&to_a
meas tran c0b avg v(xc0) from=$&from_b to=$&to_b
meas tran h20a avg v(xh20) from=$&from_a to=$&to_a
meas tran h20b avg v(xh20) from=$&from_b to=$&to_b
meas tran h0a avg v(xh0) from=$&from_a to=$&to_a
meas tran h0b avg v(xh0) from=$&from_b to=$&to_b

* drift that the 20 mV causes, with and without chopping
let held_drift_mv = 1e3*((h20b - h20a) - (h0b - h0a))
let chopped_drift_mv = 1e3*((c20b - c20a) - (c0b - c0a))
let rejection_db = 20*log10(abs(held_drift_mv)/abs(chopped_drift_mv))
let held_own_mv = 1e3*(h0b - h0a)
let chopped_own_mv = 1e3*(c0b - c0a)
print held_drift_mv chopped_drift_mv held_own_mv chopped_own_mv
print rejection_db

* swap in phase 1 of cycle 9, with no offset: peak disturbance and recovery before p1 falls
let half = 0.9
let sw_from = 100e-9 + 8.9*period
meas tran t_swap when v(xchop0.c1)=$&half cross=1 from=$&sw_from
meas tran t_p1f when v(p1)=$&half fall=1 from=$&t_swap
let end_at = t_p1f - 2e-9
meas tran x_end find v(xc0) at=$&end_at
let dev = abs(v(xc0) - x_end)*(time ge t_swap)*(time le end_at)
let swap_peak_mv = 1e3*vecmax(dev)
let outside = (dev gt 100e-6)
let swap_recovery_ns = (vecmax(outside*time) - t_swap)*1e9
let quiet_at = t_p1f - 52e-9
meas tran x_quiet find v(xc0) at=$&quiet_at
let swap_residual_uv = 1e6*abs(x_end - x_quiet)
print swap_peak_mv swap_recovery_ns swap_residual_uv
.endc
.end
