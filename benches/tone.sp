Cumbra modulator with a -3 dBFS tone
.include harness.spice
.include ../circuits/integrator.spice
.include ../circuits/cumbra.spice

* 1 kHz at -3 dBFS, coherent with 4096 decisions
.param tone=1000 amplitude={0.4*0.70795}

* enable just after a rising clock edge
Venable en_src 0 pwl(0 0 {100n+tclk+5n} 0 {100n+tclk+7n} {vdd})
Renable en_src en 1k

Vin vin_src 0 sin({vcm} {amplitude} {tone} 0 0 0)
Rin vin_src vin 1k
Xa vin vrefp vrefn vcm clk en rst_int rst_cmp q vdd 0 cumbra

.save v(dv) v(q) v(vdd) v(xa.x1) v(xa.xint1.inn)

* The node tolerance sets a floor under the spectrum: at reltol=1e-3 vin wanders by about 0.6 mV
* (reltol x 0.65 V) at each sampling instant, a white error that caps SNDR near 74 dB; at 1e-4 the
* first integrator's charge per cycle holds within 32 uV rms of a straight line.
.options reltol=1e-4

.control
set num_threads=1
let period = 976.5625e-9
let cycles = 4096
let tstop = 12e-6 + (cycles + 2)*period
tran 10n $&tstop

* dv, the supply and the record's length for the script that reads the bits
let half = v(vdd)[0]/2
meas tran tdv when v(dv)=$&half rise=1
let rail = v(vdd)[0]
let tone_hz = 1000
print tdv rail cycles tone_hz period

* extremes of the first integrator's output and summing node while converting
meas tran x1_max_v max v(xa.x1) from=$&tdv to=$&tstop
meas tran x1_min_v min v(xa.x1) from=$&tdv to=$&tstop
meas tran inn_max_v max v(xa.xint1.inn) from=$&tdv to=$&tstop
meas tran inn_min_v min v(xa.xint1.inn) from=$&tdv to=$&tstop
print x1_max_v x1_min_v inn_max_v inn_min_v
wrdata tone.dat v(q)
.endc
.end
