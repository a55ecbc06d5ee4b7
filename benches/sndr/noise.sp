Cumbra capacitors, feedback factors and first op-amp noise
* supplies and common mode, bench resistors kept noiseless
vsupply vdd 0 {vdd}
vcmsrc vcmsrc 0 {vcm}
rcm vcmsrc vcm 50 noisy=0
ccm vcm 0 100p
ven en 0 {vdd}
vpd pd 0 0
xbias ib1 ib2 en vdd 0 bias
vib1 ib1 ib1_amp 0

* each capacitor of the integrators, alone against ground
vcs1 ncs1 0 dc 0 ac 1
xcs1 ncs1 0 cs1_array
vci1 nci1 0 dc 0 ac 1
xci1 nci1 0 ci1_array
vcs2a ncs2a 0 dc 0 ac 1
xcs2a ncs2a 0 cs2a_array
vcs2b ncs2b 0 dc 0 ac 1
xcs2b ncs2b 0 cs2b_array
vci2 nci2 0 dc 0 ac 1
xci2 nci2 0 ci2_array

* First integrator in phase 2, noise input in series with inp. The op-amp is held straight
* (c0), with the input chopper's switches left out, because .noise sees one state and the two
* states differ only by mismatch.
vc0 c0s 0 {vdd}
rc0 c0s c0 1k noisy=0
rc1b c0s c1b 1k noisy=0
vc1 c1s 0 0
rc1 c1s c1 1k noisy=0
rc0b c1s c0b 1k noisy=0
vnin inp1 vcm dc 0 ac 1
x1 inp1 inn1 out1 ib1_amp pd c0 c0b c1 c1b vdd 0 opamp
xi1 inn1 out1 ci1_array
xs1 inn1 bot1 cs1_array
rsw1 bot1 vcm 1.5k noisy=0
xl1 outs1 vcm cs2a_array
rl1 out1 outs1 1k noisy=0
* wire loads of the summing node and output, with the chopper's on the summing node
cw1 out1 0 30f
cwi1 inn1 0 20f
rdc1 out1 inn1 1e12 noisy=0

* second integrator in phase 2, for its feedback factor
vnin2 inp2 vcm dc 0 ac 1
x2 inp2 inn2 out2 ib2 pd vdd 0 opamp2
xi2 inn2 out2 ci2_array
xs2a inn2 bot2 cs2a_array
xs2b inn2 bot2 cs2b_array
rsw2 bot2 vcm 1.5k noisy=0
cw2 out2 0 15f
cwi2 inn2 0 8f
rdc2 out2 inn2 1e12 noisy=0

.control
set num_threads=1

* capacitors at 1 MHz, then feedback factors and the bias current at 1 kHz
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let cs1_pf = abs(vcs1#branch)/omega*1e12
let ci1_pf = abs(vci1#branch)/omega*1e12
let cs2a_pf = abs(vcs2a#branch)/omega*1e12
let cs2b_pf = abs(vcs2b#branch)/omega*1e12
let ci2_pf = abs(vci2#branch)/omega*1e12
print cs1_pf ci1_pf cs2a_pf cs2b_pf ci2_pf
ac lin 1 1k 1k
let beta1 = 1/abs(v(out1))
let beta2 = 1/abs(v(out2))
print beta1 beta2
op
let ib1_ua = abs(i(vib1))*1e6
print ib1_ua

* Every device's thermal and flicker parts in the signal band, then its flicker near f_s/2,
* where chopping puts it. Each listing is the integrated plot of a run with one point a summary.
noise v(out1) vnin dec 50 20 4k 1
echo "listing band 20 4000"
print all
echo "listing end"
noise v(out1) vnin lin 5 510k 514k 1
echo "listing chop 510000 514000"
print all
echo "listing end"

* output noise sampled at the end of phase 2
noise v(out1) vnin dec 20 1k 1g
let vn_out_uv = 1e6*onoise_total
print vn_out_uv
.endc
.end
