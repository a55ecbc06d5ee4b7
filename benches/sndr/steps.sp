Cumbra integrators from power-down, then their steps
.param tclk=976.5625n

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

* master clock with 1 ns edges, first rising edge at 100 ns
Vclock clk_src 0 pulse(0 {vdd} 100n 1n 1n {tclk/2-1n} {tclk})
Rclock clk_src clk 50

* enable 5 ns after the rising edge of cycle 1
Venable en_src 0 pwl(0 0 {100n+tclk+5n} 0 {100n+tclk+7n} {vdd})
Renable en_src en 1k
Xipd en pd vdd 0 inv

* reset from power-down, released on the rising edge of cycle 5 as the sequencer releases it
Vreset rst_src 0 pwl(0 {vdd} {100n+5*tclk} {vdd} {100n+5*tclk+2n} 0)
Rreset rst_src rst_in 1k
Xirstb rst_in rstb vdd 0 inv
Xirst rstb rst vdd 0 inv

Xbias ib1 ib2 en vdd 0 bias
Vib1 ib1 ib1_amp 0

* The trapezoidal rule leaves a point-to-point ringing of about 1 % on the bias current, so it is
* read through a 2 ns filter, at 1 V per uA.
Fprobe 0 ib_probe Vib1 1
Rprobe ib_probe 0 1meg
Cprobe ib_probe 0 2f
Xclk clk en p1 p1b p1d p1db p2 p2b p2d p2db pc vdd 0 clkgen

* Set early in phase 1. Cycles 5 and 6 take x1 up and back by 0.1 V, one in each chop state.
* Cycle 7 then takes x1 up by 0.2 V and x2 up by 0.1 V, cycle 8 brings x1 back, and cycle 9
* takes x1 down by 0.2 V and x2 down by 0.1 V, both of them straight.
Vin vin_src 0 pwl(0 {vcm} {100n+7.1*tclk} {vcm} {100n+7.1*tclk+2n} {vrefp}
+ {100n+8.1*tclk} {vrefp} {100n+8.1*tclk+2n} {vrefn})
Rin vin_src vin 1k
Vq q_src 0 pwl(0 0 {100n+6.2*tclk} 0 {100n+6.2*tclk+2n} {vdd}
+ {100n+7.2*tclk} {vdd} {100n+7.2*tclk+2n} 0 {100n+8.2*tclk} 0 {100n+8.2*tclk+2n} {vdd})
Rq q_src q 1k

Xint1 vin vcm vrefp vrefn q x1 p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ib1_amp pd vdd 0 integrator1
Xint2 x1 vcm vrefp vrefn q x2 p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ib2 pd vdd 0 integrator2
Cwx1 x1 0 15f
Cwx2 x2 0 15f

.save v(x1) v(x2) v(en) v(p2) v(p2d) v(vcm) v(vdd) v(ib_probe)

.control
set num_threads=1
let period = 976.5625e-9
tran 0.2n 9.91u

let half = v(vdd)[0]/2
meas tran t_en when v(en)=$&half rise=1

* Power-down and reset levels against vcm. The reset level is read in phase 1 of the last reset
* cycle, because the chop clock opens the straight chopper switches in each reset phase 2.
meas tran vcm_level avg v(vcm) from=4u to=4.5u
let reset_from = 100e-9 + 4.05*period
let reset_to = 100e-9 + 4.45*period
meas tran x1_pd_abs find v(x1) at=$&t_en
meas tran x2_pd_abs find v(x2) at=$&t_en
meas tran x1_reset_abs avg v(x1) from=$&reset_from to=$&reset_to
meas tran x2_reset_abs avg v(x2) from=$&reset_from to=$&reset_to
let x1_pd_v = x1_pd_abs - vcm_level
let x2_pd_v = x2_pd_abs - vcm_level
let x1_reset_v = x1_reset_abs - vcm_level
let x2_reset_v = x2_reset_abs - vcm_level

* Bias current's approach to its level before the reset is released: the last exits from the 10 %
* and 2 % bands, and whether it came from above.
let ib = abs(v(ib_probe))*1e-6
meas tran ib_final avg ib from=$&reset_from to=$&reset_to
let ib_error = ib/ib_final - 1
let after_enable = (time ge t_en)*(time le reset_to)
let t_band = vecmax((abs(ib_error) gt 0.1)*after_enable*time)
let t_settle = vecmax((abs(ib_error) gt 0.02)*after_enable*time)
meas tran band_error find ib_error at=$&t_band
let ib_above = band_error gt 0
let ib_final_ua = ib_final*1e6
let ib_band_ns = (t_band - t_en)*1e9
let ib_settle_ns = (t_settle - t_en)*1e9
print x1_pd_v x2_pd_v x1_reset_v x2_reset_v ib_final_ua ib_band_ns ib_settle_ns ib_above

* Each step starts as p2d connects the reference and is read up to p2's fall, which opens the top
* plate. The final level is the mean over the last 20 ns before it.
foreach cycle 5 7 9
  let from = 100e-9 + ($cycle + 0.3)*period
  let t0 = -1
  let t_end = -1
  meas tran t0 when v(p2d)=$&half rise=1 from=$&from
  meas tran t_end when v(p2)=$&half fall=1 from=$&t0
  let before = t0 - 5e-9
  let final_from = t_end - 25e-9
  let final_to = t_end - 5e-9
  let avail_ns = (t_end - t0)*1e9
  foreach node x1 x2
    meas tran v_start find v($node) at=$&before
    meas tran v_final avg v($node) from=$&final_from to=$&final_to
    let step = v_final - v_start
    let level50 = v_start + 0.5*step
    let t50 = -1
    if step > 0
      meas tran t50 when v($node)=$&level50 rise=1 from=$&t0
    else
      meas tran t50 when v($node)=$&level50 fall=1 from=$&t0
    end

    * last sample outside the 1 mV band
    let window = (time ge t0)*(time le final_to)
    let outside = (abs(v($node) - v_final) gt 1e-3)*window
    let t1 = vecmax(outside*time)
    let start_v = v_start - vcm_level
    let t50_ns = (t50 - t0)*1e9
    let settle_ns = (t1 - t0)*1e9
    echo step $node $cycle $&start_v $&step $&t50_ns $&settle_ns $&avail_ns
  end
end
.endc
.end
