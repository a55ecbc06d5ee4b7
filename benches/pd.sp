Cumbra power-down current
.include harness.spice
.include ../circuits/integrator.spice
.include ../circuits/cumbra.spice
.param fs=0.4

* enable early, convert for a few cycles after dv, then power down while the clock runs
Venable en_src 0 pwl(0 0 {100n+tclk+5n} 0 {100n+tclk+7n} {vdd} 16u {vdd} 16.002u 0)
Renable en_src en 1k

Vin vin_src 0 {vcm+0.5*fs}
Rin vin_src vin 1k
Xa vin vrefp vrefn vcm clk en rst_int rst_cmp q vdd 0 cumbra

.save v(en) v(dv) v(xa.x1) v(xa.x2) i(vsupply) i(vcm) i(vrefp) i(vrefn) i(vin)

* relaxed tolerance, since this deck counts bits and averages currents
.options reltol=1e-3

.control
set num_threads=1
let period = 976.5625e-9
tran 10n 30u

* every current the IP draws from the bench: supply, vcm, references and input
meas tran i_supply avg i(vsupply) from=24u to=30u
meas tran i_vcm avg i(vcm) from=24u to=30u
meas tran i_refp avg i(vrefp) from=24u to=30u
meas tran i_refn avg i(vrefn) from=24u to=30u
meas tran i_vin avg i(vin) from=24u to=30u
let ipd_na = 1e9*(abs(i_supply) + abs(i_vcm) + abs(i_refp) + abs(i_refn) + abs(i_vin))
let isupply_na = -1e9*i_supply
print isupply_na ipd_na
.endc
.end
