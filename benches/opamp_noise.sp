* Op-amp noise in the first integrator, phase 2, chopped estimate
.include ../cells/bsw.spice
.include ../cells/chopper.spice
.include ../cells/opamp.spice

* supplies and common mode, bench resistors kept noiseless
vbench vbench 0 {vdd}
vdd1 vdd1 0 {vdd}
vcmsrc vcmsrc 0 {vcm}
rcm vcmsrc vcm 50 noisy=0
ccm vcm 0 100p
vpd pd 0 0

* Supply of the input chopper, one vcm above vdd. An operating point leaves the boost capacitors
* open, so a closed switch's gate settles at this supply, one vdd above its terminal at vcm.
vnet vnet 0 {vdd+vcm}

* bias current of the flattened bias block, 0.90, 1.00 and 1.10 uA at -40, 27 and 85 C
bref pref 0 I = 1e-6*(0.9577 + 1.51662e-3*temper + 1.8528e-6*temper*temper)
xmref pref pref vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb1 ib1 pref vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* straight chop state, held through resistors
vhigh chop_high 0 {vdd}
vnethigh chop_net 0 {vdd+vcm}
vlow chop_low 0 0
rc0 chop_high c0 1k noisy=0
rc0b chop_low c0b 1k noisy=0
rc1 chop_low c1 1k noisy=0
rc1b chop_high c1b 1k noisy=0
rn0 chop_net n0 1k noisy=0
rn0b chop_low n0b 1k noisy=0
rn1 chop_low n1 1k noisy=0
rn1b chop_net n1b 1k noisy=0

* noise input in series with the common-mode side of the chopper
vnin chopa vcm dc 0 ac 1
xchop chopa sum inp inn n0 n0b n1 n1b vnet 0 chopper
x1 inp inn out ib1 pd c0 c0b c1 c1b vdd1 0 opamp

* first integrator in phase 2: Ci1 12 pF, Cs1 3 pF to its driven plate, Cs2a through its switch
xci1a sum out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci1b sum out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci1c sum out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci1d sum out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci1e sum out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci1f sum out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci1g sum out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xci1h sum out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcs1a sum bot sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
xcs1b sum bot sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
rsw bot vcm 750 noisy=0
xcs2a outs vcm sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
rs2a out outs 1k noisy=0
cw1 out 0 30f
cwi1 sum 0 25f
* 100 Mohm sets the DC level against the junction leakage of the chopper's switches, which
* drove the op-amp to a rail through 1 Tohm. Its pole lies near 130 Hz with Ci1.
rdc out sum 100meg noisy=0

.control
set num_threads=1

* closed-loop gain from the chopper's input, which is 1/beta
op
ac dec 10 1k 10k
meas ac g10k find vm(out) at=10k
let beta = 1/g10k

* input-referred density an octave either side of the chop frequency
* Three points split a power law from a flat floor whatever its exponent, which is 0.84 to 1.2 in
* these models. The floor is the thermal density that chopping leaves in the band.
noise v(out) vnin oct 1 256k 1024k
let s1 = noise1.inoise_spectrum[0]^2
let s2 = noise1.inoise_spectrum[1]^2
let s3 = noise1.inoise_spectrum[2]^2
let den = s1 + s3 - 2*s2
let floor = (s1*s3 - s2^2)/den
if den <= 0
  let floor = 2*s2 - s1
end
let flick = s2 - floor
let vn_thermal_uv = 1e6*sqrt(floor*3980)
let vn_flicker_uv = 1e6*sqrt(flick*3980)
let sflicker_nv = 1e9*sqrt(flick)
let sthermal_nv = 1e9*sqrt(floor)
print sthermal_nv sflicker_nv

* per-device listing over a band-wide window at the chop frequency
noise v(out) vnin lin 2 510010 513990 1
print all

* per-device listing in the band itself, unchopped, for the devices that chopping does not move
noise v(out) vnin lin 2 20 4k 1
print all

* op-amp noise sampled at the end of phase 2, folded into the band
noise v(out) vnin dec 20 1k 1g
let vn_sampled_uv = 1e6*onoise_total*ac1.beta/sqrt(128)
let beta_fb = ac1.beta

let vn_thermal_uv = noise2.vn_thermal_uv
let vn_flicker_uv = noise2.vn_flicker_uv
let vn_total_uv = sqrt(vn_thermal_uv^2 + vn_flicker_uv^2 + vn_sampled_uv^2)
print vn_thermal_uv vn_flicker_uv vn_sampled_uv beta_fb
print vn_total_uv
.endc
.end
