Cumbra comparator offset and decision margin before p2d
.include ../cells/clkgen.spice
.include ../cells/sw.spice
.include ../cells/refsw.spice
.include ../cells/comparator.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* master clock, first rising edge at 100 ns, enabled from the start
.param tclk=976.5625n
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 50
ven en 0 {vdd}
vrst rst 0 0

Xclk clk en p1 p1b p1d p1db p2 p2b p2d p2db pc vdd 0 clkgen

* phase loads, as in the clkgen bench
Xl1a vcm vcm p1 p1b vcm vdd 0 sw
Xl1b vcm vcm p1 p1b vcm vdd 0 sw
Xl1da vcm vcm p1d p1db vcm vdd 0 sw
Xl1db vcm vcm p1d p1db vcm vdd 0 sw
Xl1dc vcm vcm p1d p1db vcm vdd 0 sw
Xl2a vcm vcm p2 p2b vcm vdd 0 sw
Xl2b vcm vcm p2 p2b vcm vdd 0 sw
Xl2d vcm vcm p2d p2db vcm vdd 0 sw
Cw1 p1 0 20f
Cw1b p1b 0 20f
Cw1d p1d 0 20f
Cw1db p1db 0 20f
Cw2 p2 0 20f
Cw2b p2b 0 20f
Cw2d p2d 0 20f
Cw2db p2db 0 20f
Cwpc pc 0 10f

* Input: cycles 0 and 1 set the previous decision 20 mV to one side of the bisection's test level
* in cycle 2, and cycles 3 to 6 step 1 mV past the rising and falling trip points in turn. The
* first decision is taken in cycle 1, since pc starts one cycle after en is sampled. The signal comes through
* 2 kohm onto 0.25 pF, as from the second integrator.
.param side=-20m test=0 rise_trip=0 fall_trip=0
vpattern inp_src vcm pwl(0 {test+side}
+ {100n+2*tclk} {test+side} {100n+2*tclk+1n} {test}
+ {100n+3*tclk} {test} {100n+3*tclk+1n} {rise_trip+1m}
+ {100n+4*tclk} {rise_trip+1m} {100n+4*tclk+1n} {fall_trip-1m}
+ {100n+5*tclk} {fall_trip-1m} {100n+5*tclk+1n} {rise_trip+1m}
+ {100n+6*tclk} {rise_trip+1m} {100n+6*tclk+1n} {fall_trip-1m})
rinp inp_src inp 2k
cinp inp 0 0.25p
rinn vcm inn 50
cinn inn 0 100p

Xdut inp inn pc rst q qb vdd 0 comparator

* q drives both integrators' reference switches and a wire
Xref1 vrefp vrefn q p2d dac1 vdd 0 refsw
Xref2 vrefp vrefn q p2d dac2 vdd 0 refsw
Cdac1 dac1 0 1.5p
Cdac2 dac2 0 0.125p
Cwq q 0 15f

.save v(q) v(pc) v(p2d) v(vdd)

* Keep the default tolerance of 1e-4. At 1e-3 the tolerance on a node is about 2 mV, and the
* trip points came out up to 35 mV away from a run with 0.2 ns steps.

.control
set num_threads=1

* Each analysis opens a new plot, so the bisections keep their state in shell variables.
set tclk = 976.5625e-9

* find each trip point to 0.375 mV within +-96 mV: rising after a 0, falling after a 1
foreach previous -0.02 0.02
  alterparam side = $previous
  set low = -0.096
  set high = 0.096
  repeat 9
    let middle = ($low + $high)/2
    set trip = "$&middle"
    alterparam test = $trip
    reset
    tran 5n 3.05u
    let half = v(vdd)[0]/2
    let read_at = 100e-9 + 2.95*$tclk
    meas tran q_read find v(q) at=$&read_at
    if q_read > half
      set high = $trip
    else
      set low = $trip
    end
  end
  let middle = ($low + $high)/2
  if $previous < 0
    set rise_trip = "$&middle"
  else
    set fall_trip = "$&middle"
  end
end
echo trip points $rise_trip $fall_trip

* decisions 1 mV past each trip point, after a 0 in cycle 2
* Same step limit as the bisection, since a finer one moves the trip point by about 1 mV.
alterparam side = 0
let low_level = $rise_trip - 0.02
set low_level = "$&low_level"
alterparam test = $low_level
alterparam rise_trip = $rise_trip
alterparam fall_trip = $fall_trip
reset
tran 5n 6.9u
let half = v(vdd)[0]/2
let offset_mv = 1e3*($rise_trip + $fall_trip)/2
let hysteresis_mv = 1e3*($rise_trip - $fall_trip)
let margin = 1
let decide = 0
let cycle = 3
while cycle < 7
  let from = 100e-9 + (cycle + 0.25)*$tclk
  meas tran t_pc when v(pc)=$&half rise=1 td=$&from
  meas tran t_p2d when v(p2d)=$&half rise=1 td=$&from
  let odd = cycle - 2*floor(cycle/2)
  if odd > 0.5
    meas tran t_q when v(q)=$&half rise=1 td=$&from
  else
    meas tran t_q when v(q)=$&half fall=1 td=$&from
  end
  if t_p2d - t_q < margin
    let margin = t_p2d - t_q
  end
  if t_q - t_pc > decide
    let decide = t_q - t_pc
  end
  let cycle = cycle + 1
end
let margin_ns = margin*1e9
let decide_ns = decide*1e9
print offset_mv hysteresis_mv margin_ns decide_ns
.endc
.end
