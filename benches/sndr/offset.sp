Cumbra comparator offset
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vrst rst 0 0

* comparator clock high for most of phase 2, first rise at 100 ns + half a period
.param tclk=976.5625n
vpc pc_src 0 pulse(0 {vdd} {100n+tclk/2} 1n 1n 470n {tclk})
rpc pc_src pc 200
cpc pc 0 10f

* Cycles 0 and 1 sit 200 mV to one side to set the previous decision, cycle 2 holds the test level.
* The signal comes through 2 kohm onto 0.25 pF, as from the second integrator.
.param side=-200m test=0
vpattern inp_src vcm pwl(0 {side} {100n+2*tclk} {side} {100n+2*tclk+1n} {test})
rinp inp_src inp 2k
cinp inp 0 0.25p
rinn vcm inn 50
cinn inn 0 100p

xdut inp inn pc rst q qb vdd 0 comparator

* q drives both integrators' reference switches and a wire
xref1 vrefp vrefn q 0 dac1 vdd 0 refsw
xref2 vrefp vrefn q 0 dac2 vdd 0 refsw
cdac1 dac1 0 1.5p
cdac2 dac2 0 0.125p
cwq q 0 15f

.save v(q) v(vdd)

.control
set num_threads=1
set tclk = 976.5625e-9

* Bisect each trip point over +-128 mV to 0.5 mV, rising after a 0 and falling after a 1. Each
* analysis opens a new plot, so the search keeps its state in shell variables.
foreach previous -0.2 0.2
  alterparam side = $previous
  set low = -0.128
  set high = 0.128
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
  echo trip $previous $&middle
end
.endc
.end
