Cumbra transistors at three DC inputs for the model comparison
.param fs=0.4

* enable just after a rising clock edge, the worst phase
Venable en_src 0 pwl(0 0 {100n+tclk+5n} 0 {100n+tclk+7n} {vdd})
Renable en_src en 1k

* three modulators from one sequencer; the first one's decisions feed it
Vin_a vin_a_src 0 {vcm-0.6*fs}
Rin_a vin_a_src vin_a 1k
Xa vin_a vrefp vrefn vcm clk en rst_int rst_cmp q vdd 0 cumbra

Vsupply_b vdd_b_src 0 {vdd}
Rsupply_b vdd_b_src vdd_b 1
Vin_b vin_b_src 0 {vcm+0.1*fs}
Rin_b vin_b_src vin_b 1k
Xb vin_b vrefp vrefn vcm clk en rst_int rst_cmp q_b vdd_b 0 cumbra

Vsupply_c vdd_c_src 0 {vdd}
Rsupply_c vdd_c_src vdd_c 1
Vin_c vin_c_src 0 {vcm+0.5*fs}
Rin_c vin_c_src vin_c 1k
Xc vin_c vrefp vrefn vcm clk en rst_int rst_cmp q_c vdd_c 0 cumbra

Cwq_b q_b 0 5f
Cwq_c q_c 0 5f

.save v(dv) v(q) v(q_b) v(q_c) v(vdd)

* relaxed tolerance, since this deck only counts bits
.options reltol=1e-3

.control
set num_threads=1
let period = 976.5625e-9

* Steps of up to 50 ns where nothing switches, since the default of 10 ns added 40 % more time
* points and the bench only averages decisions.
tran 10n 137.2u 0 50n

* count the 128 decisions that follow dv, the first of them the forced -1
* Each window is one period long and starts 40 ns after a falling clock edge, when that cycle's
* decision has been latched, so it holds exactly one bit; the count is the rounded mean of q.
let half = v(vdd)[0]/2
meas tran tdv when v(dv)=$&half rise=1
let from = tdv + 0.5*period + 40e-9
let to = from + 128*period
meas tran q_a_avg avg v(q) from=$&from to=$&to
meas tran q_b_avg avg v(q_b) from=$&from to=$&to
meas tran q_c_avg avg v(q_c) from=$&from to=$&to
meas tran rail avg v(vdd) from=$&from to=$&to

let ones_a = floor(128*q_a_avg/rail + 0.5)
let ones_b = floor(128*q_b_avg/rail + 0.5)
let ones_c = floor(128*q_c_avg/rail + 0.5)
print tdv ones_a ones_b ones_c
.endc
.end
