Cumbra wake-up from power-down
.include harness.spice
.include ../circuits/integrator.spice
.include ../circuits/cumbra.spice
.param fs=0.4

* enable 5 ns after a rising clock edge, so the first synchronizer flop just misses it
Venable en_src 0 pwl(0 0 {100n+3*tclk+5n} 0 {100n+3*tclk+7n} {vdd})
Renable en_src en 1k

Vin vin_src 0 {vcm+0.1*fs}
Rin vin_src vin 1k
Xa vin vrefp vrefn vcm clk en rst_int rst_cmp q vdd 0 cumbra

* a twin held in reset gives the reset level that the outputs settle to
Vsupply_r vdd_r_src 0 {vdd}
Rsupply_r vdd_r_src vdd_r 1
Vhold hold 0 {vdd}
Xr vin vrefp vrefn vcm clk en hold hold q_r vdd_r 0 cumbra
Cwq_r q_r 0 5f

.save v(dv) v(en) v(vdd) v(xa.x1) v(xa.x2) v(xr.x1) v(xr.x2)
.save @m.xa.xbias.xmo1a.msky130_fd_pr__pfet_01v8[id] @m.xa.xbias.xmo1b.msky130_fd_pr__pfet_01v8[id]

* The tolerance stays at 1e-4 here, since at 1e-3 the output deviations read up to 2.7 mV high.

.control
set num_threads=1
let period = 976.5625e-9
tran 10n 21.5u

let half = v(vdd)[0]/2
meas tran ten when v(en)=$&half rise=1
meas tran tdv when v(dv)=$&half rise=1
let t_valid_us = (tdv - ten)*1e6

* first op-amp's bias current, the drain currents of the bias block's two ib1 devices
let ib1 = @m.xa.xbias.xmo1a.msky130_fd_pr__pfet_01v8[id] + @m.xa.xbias.xmo1b.msky130_fd_pr__pfet_01v8[id]

* bias current over the 100 ns before dv against its value at the end of the run
let ib_from = tdv - 100e-9
meas tran ib_dv avg ib1 from=$&ib_from to=$&tdv
meas tran ib_end avg ib1 from=20.5u to=21.5u
let ibias_err_pct = 100*abs(ib_dv - ib_end)/abs(ib_end)

* integrator outputs at dv against the twin's, eight cycles later at the same clock phase
let trest = tdv + 8*period
meas tran x1_dv find v(xa.x1) at=$&tdv
meas tran x2_dv find v(xa.x2) at=$&tdv
meas tran x1_rest find v(xr.x1) at=$&trest
meas tran x2_rest find v(xr.x2) at=$&trest
let int1_dev_mv = 1e3*abs(x1_dv - x1_rest)
let int2_dev_mv = 1e3*abs(x2_dv - x2_rest)
print t_valid_us ibias_err_pct int1_dev_mv int2_dev_mv

* waveform for the datasheet's wake-up plot
wrdata wake.dat v(en) v(dv) v(xa.x1) v(xa.x2)
.endc
.end
