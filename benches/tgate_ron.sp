* tgate on-resistance at the references
.include ../cells/tgate.spice


vdd vdd 0 {vdd}

* closed gates at each reference with 1 mV across
vlow al 0 {vrefn}
vdropl al bl0 DC 1m
vsensel bl0 bl 0
Xlow al bl vdd 0 vdd 0 tgate

vhigh ah 0 {vrefp}
vdroph ah bh0 DC 1m
vsenseh bh0 bh 0
Xhigh ah bh vdd 0 vdd 0 tgate

.control
set num_threads=1
op

* convert the sense currents to kohm
let ron_0p5_kohm = -1e-6 / i(vsensel)
let ron_1p3_kohm = -1e-6 / i(vsenseh)
print ron_0p5_kohm ron_1p3_kohm
.endc
.end
