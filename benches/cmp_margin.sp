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

* Input: cycles 0 and 1 sit 200 mV to one side, beyond any trip point, to set the previous
* decision, and cycle 2 carries the test level. The first decision is taken in cycle 1, since pc
* starts one cycle after en is sampled. The signal comes through 2 kohm onto 0.25 pF, as from the
* second integrator.
.param side=-200m test=0
vpattern inp_src vcm pwl(0 {side} {100n+2*tclk} {side} {100n+2*tclk+1n} {test})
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

* Tight tolerance, since the decision at 1 mV must not move with the time steps. At 1e-4 a level
* 1 mV past the trip point still decided the wrong way in three of ten samples.
.options reltol=1e-5

.control
set num_threads=1

* Each analysis opens a new plot, so the bisections keep their state in shell variables.
set tclk = 976.5625e-9

* Find each trip point to 0.375 mV within +-96 mV, rising after a 0 and falling after a 1, then
* time a decision 1 mV past it with the same history and step limit. A decision that does not
* flip there reads a margin of -1 s.
set margin = 1
set decide = 0
foreach previous -0.2 0.2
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
    let level = middle + 1e-3
  else
    set fall_trip = "$&middle"
    let level = middle - 1e-3
  end
  set level = "$&level"
  alterparam test = $level
  reset
  tran 5n 3.05u
  let half = v(vdd)[0]/2
  let read_at = 100e-9 + 2.95*$tclk
  meas tran q_read find v(q) at=$&read_at
  let flipped = q_read gt half
  if $previous > 0
    let flipped = q_read lt half
  end
  set gap = -1
  set wait = 1
  if flipped > 0.5
    let from = 100e-9 + 2.25*$tclk
    meas tran t_pc when v(pc)=$&half rise=1 td=$&from
    meas tran t_p2d when v(p2d)=$&half rise=1 td=$&from
    if $previous < 0
      meas tran t_q when v(q)=$&half rise=1 td=$&from
    else
      meas tran t_q when v(q)=$&half fall=1 td=$&from
    end
    let gap = t_p2d - t_q
    let wait = t_q - t_pc
    set gap = "$&gap"
    set wait = "$&wait"
  end
  let margin = min($margin, $gap)
  let decide = max($decide, $wait)
  set margin = "$&margin"
  set decide = "$&decide"
end
echo trip points $rise_trip $fall_trip

let offset_mv = 1e3*($rise_trip + $fall_trip)/2
let hysteresis_mv = 1e3*($rise_trip - $fall_trip)
let margin_ns = $margin*1e9
let decide_ns = $decide*1e9
print offset_mv hysteresis_mv margin_ns decide_ns
.endc
.end
