Cumbra first integrator, charge per cycle against vin
.include ../circuits/integrator.spice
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

* Five segments of four cycles. Each clears Ci1 over its first two, then integrates once with
* q = 1 and once with q = 0, which keeps x1 within 0.7 to 1.1 V. vin moves during the reset.
Vin vin_src 0 pwl(0 0.5
+ {100n+4*tclk+0.5*tclk} 0.5 {100n+4*tclk+0.5*tclk+1n} 0.7
+ {100n+8*tclk+0.5*tclk} 0.7 {100n+8*tclk+0.5*tclk+1n} 0.9
+ {100n+12*tclk+0.5*tclk} 0.9 {100n+12*tclk+0.5*tclk+1n} 1.1
+ {100n+16*tclk+0.5*tclk} 1.1 {100n+16*tclk+0.5*tclk+1n} 1.3)
Rin vin_src vin 1k

* reset released late in phase 2, as in the integ bench
Vreset rst_src 0 pwl(0 {vdd} {100n+1*tclk+0.9*tclk} {vdd} {100n+1*tclk+0.9*tclk+2n} 0
+ {100n+4*tclk+0.45*tclk} 0 {100n+4*tclk+0.45*tclk+2n} {vdd} {100n+5*tclk+0.9*tclk} {vdd} {100n+5*tclk+0.9*tclk+2n} 0
+ {100n+8*tclk+0.45*tclk} 0 {100n+8*tclk+0.45*tclk+2n} {vdd} {100n+9*tclk+0.9*tclk} {vdd} {100n+9*tclk+0.9*tclk+2n} 0
+ {100n+12*tclk+0.45*tclk} 0 {100n+12*tclk+0.45*tclk+2n} {vdd} {100n+13*tclk+0.9*tclk} {vdd} {100n+13*tclk+0.9*tclk+2n} 0
+ {100n+16*tclk+0.45*tclk} 0 {100n+16*tclk+0.45*tclk+2n} {vdd} {100n+17*tclk+0.9*tclk} {vdd} {100n+17*tclk+0.9*tclk+2n} 0)
Rreset rst_src rst_in 1k
Xirstb rst_in rstb vdd 0 inv
Xirst rstb rst vdd 0 inv

* decision set in phase 1, ahead of the comparator's window
Vq q_src 0 pwl(0 0
+ {100n+2*tclk+0.2*tclk} 0 {100n+2*tclk+0.2*tclk+2n} {vdd} {100n+3*tclk+0.2*tclk} {vdd} {100n+3*tclk+0.2*tclk+2n} 0
+ {100n+6*tclk+0.2*tclk} 0 {100n+6*tclk+0.2*tclk+2n} {vdd} {100n+7*tclk+0.2*tclk} {vdd} {100n+7*tclk+0.2*tclk+2n} 0
+ {100n+10*tclk+0.2*tclk} 0 {100n+10*tclk+0.2*tclk+2n} {vdd} {100n+11*tclk+0.2*tclk} {vdd} {100n+11*tclk+0.2*tclk+2n} 0
+ {100n+14*tclk+0.2*tclk} 0 {100n+14*tclk+0.2*tclk+2n} {vdd} {100n+15*tclk+0.2*tclk} {vdd} {100n+15*tclk+0.2*tclk+2n} 0
+ {100n+18*tclk+0.2*tclk} 0 {100n+18*tclk+0.2*tclk+2n} {vdd} {100n+19*tclk+0.2*tclk} {vdd} {100n+19*tclk+0.2*tclk+2n} 0)
Rq q_src q 1k

Xint1 vin vcm vrefp vrefn q x1 p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ib1 pd vdd 0 integrator1

* second integrator as the load, its DAC held at vrefn
Xint2 x1 vcm vrefp vrefn 0 x2 p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ib2 pd vdd 0 integrator2
Cwx1 x1 0 15f

.save v(x1) v(xint1.inn) v(vin) v(q) v(rst)

.options reltol=1e-5

.control
set num_threads=1
let period = 976.5625e-9
tran 2n 20.1u

* Ci1's charge as x1 against the summing node, held in phase 1 and averaged from 0.38 to
* 0.44 of the cycle, before and after each measured cycle. The window ends before the next reset,
* which rises at 0.45, and starts late, because the chop swap at the start of phase 1 settles to
* 0.1 mV only 255 to 323 ns after it. x1 alone also carries the op-amp's input error, which moves
* with its output level and drifts as its internal nodes settle, without any charge moving.
let k = 2
while k < 21
  let from = 100e-9 + k*period + 0.38*period
  let to = 100e-9 + k*period + 0.44*period
  meas tran x1_$&k avg v(x1) from=$&from to=$&to
  meas tran inn_$&k avg v(xint1.inn) from=$&from to=$&to
  let k = k + 1
  if k % 4 = 1
    let k = k + 1
  end
end

* steps with q = 1 and q = 0 at vin = 0.5, 0.7, 0.9, 1.1 and 1.3 V
let s1_0 = x1_3 - inn_3 - x1_2 + inn_2
let s1_1 = x1_7 - inn_7 - x1_6 + inn_6
let s1_2 = x1_11 - inn_11 - x1_10 + inn_10
let s1_3 = x1_15 - inn_15 - x1_14 + inn_14
let s1_4 = x1_19 - inn_19 - x1_18 + inn_18
let s0_0 = x1_4 - inn_4 - x1_3 + inn_3
let s0_1 = x1_8 - inn_8 - x1_7 + inn_7
let s0_2 = x1_12 - inn_12 - x1_11 + inn_11
let s0_3 = x1_16 - inn_16 - x1_15 + inn_15
let s0_4 = x1_20 - inn_20 - x1_19 + inn_19

* fit a least-squares line through each set, with vin - 0.9 V at -0.4, -0.2, 0, 0.2 and 0.4 V
let mean1 = (s1_0 + s1_1 + s1_2 + s1_3 + s1_4)/5
let slope1 = (-0.4*s1_0 - 0.2*s1_1 + 0.2*s1_3 + 0.4*s1_4)/0.4
let mean0 = (s0_0 + s0_1 + s0_2 + s0_3 + s0_4)/5
let slope0 = (-0.4*s0_0 - 0.2*s0_1 + 0.2*s0_3 + 0.4*s0_4)/0.4

* refer each residual to vin through the fitted slope
let res1_0p5_uv = 1e6*(s1_0 - mean1 + 0.4*slope1)/slope1
let res1_0p7_uv = 1e6*(s1_1 - mean1 + 0.2*slope1)/slope1
let res1_0p9_uv = 1e6*(s1_2 - mean1)/slope1
let res1_1p1_uv = 1e6*(s1_3 - mean1 - 0.2*slope1)/slope1
let res1_1p3_uv = 1e6*(s1_4 - mean1 - 0.4*slope1)/slope1
let res0_0p5_uv = 1e6*(s0_0 - mean0 + 0.4*slope0)/slope0
let res0_0p7_uv = 1e6*(s0_1 - mean0 + 0.2*slope0)/slope0
let res0_0p9_uv = 1e6*(s0_2 - mean0)/slope0
let res0_1p1_uv = 1e6*(s0_3 - mean0 - 0.2*slope0)/slope0
let res0_1p3_uv = 1e6*(s0_4 - mean0 - 0.4*slope0)/slope0
let dev1_uv = max(max(max(abs(res1_0p5_uv), abs(res1_0p7_uv)), max(abs(res1_0p9_uv), abs(res1_1p1_uv))), abs(res1_1p3_uv))
let dev0_uv = max(max(max(abs(res0_0p5_uv), abs(res0_0p7_uv)), max(abs(res0_0p9_uv), abs(res0_1p1_uv))), abs(res0_1p3_uv))
let dev_uv = max(dev1_uv, dev0_uv)

* take the gain error and the offset from the q = 0 line, which crosses zero at vin = vrefn
let gain1_err_pct = 100*(slope1/0.25 - 1)
let gain0_err_pct = 100*(slope0/0.25 - 1)
let offset_mv = 1e3*(mean0 - 0.4*slope0)/slope0

print res1_0p5_uv res1_0p7_uv res1_0p9_uv res1_1p1_uv res1_1p3_uv
print res0_0p5_uv res0_0p7_uv res0_0p9_uv res0_1p1_uv res0_1p3_uv
print gain1_err_pct gain0_err_pct offset_mv dev1_uv dev0_uv dev_uv
.endc
.end
