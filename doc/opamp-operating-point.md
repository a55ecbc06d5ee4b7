# First op-amp operating point

The first integrator's op-amp (cells/opamp.spice) is chopped at f_s/2. The input chopper
(cells/chopper.spice) swaps vcm and the summing node between the op-amp's inputs, and the load
chopper inside the op-amp swaps which mirror device is the diode and which side drives the second
stage. The signal keeps its sign, while the offset and flicker of the input pair and of the mirror
loads move to 512 kHz, out of the band. The chop clock comes from cells/chopgen.spice, which swaps
about 1 ns after p2 falls, while Cs1 is off the summing node and before p1 rises (section
"Linearity and the chop swap").

With flicker gone, the op-amp's noise is its thermal noise, in band and sampled at the end of
phase 2. The sampled part dominates, and it is tied to the loop bandwidth that settling needs at
ss_cold. This document works the two together, gives the chosen sizes and lists what the schematic
measures. The 8 uV row is not met: the chosen point reads 10.1 to 13.9 uV on the schematic
(opamp_noise) and 10.57 to 14.38 uV on the extracted op-amp (sndr bench, sign-off run). The summing node's
reset switch and the reasons behind the linearity row follow the sizes.

## Design equations

The bench figure is the root sum of three terms, each referred to the op-amp's input:

    vn_total^2 = vn_thermal^2 + vn_flicker^2 + vn_sampled^2
    vn_thermal^2 = S_th x 3980 Hz
    vn_flicker^2 = S_fl(512 kHz) x 3980 Hz
    vn_sampled^2 = beta^2 x vout^2(1 kHz to 1 GHz) / OSR

S_th is the flat part of the input-referred density and S_fl the part that falls with frequency.
The bench reads the density at 256 kHz, 512 kHz and 1.024 MHz and splits it into a floor and a
power law. Three points are needed, because the models' flicker exponent runs from 0.84 to 1.2.

The sampled term follows the closed-loop noise bandwidth:

    vn_sampled^2 = 2 pi n kT (1 + alpha) F f_s / (gm1 OSR),    f_s = beta gm1 / (2 pi Cc)

so at a given f_s it falls only with gm1, and at a given Cc it does not depend on gm1 at all.
Settling at ss_cold sets f_s, the noise binds at ff_hot, and the 12 uA row at ff_hot with mismatch
caps gm1. The pair's current spread from ss_cold to ff_hot therefore decides how much of gm1 at
ss_cold the current buys.

Two headroom conditions bound the loads at ss_cold, where vdd is 1.62 V and the pmos threshold near
1.0 V:

    Vsg(load) <= vdd - Vs - Vds,min(pair)        Vs = vcm - Vgs(pair) = 0.23 V at ss_cold
    Vd(load) = vdd - Vsg(load) >= Vgs(nmos switch) margin for the load chopper

A load drain near 0.50 V at ss_cold leaves the pair 0.27 V and keeps the load chopper's nmos on.

## Working the numbers

The settling rows set f_s. The rising step at ss_cold (the summing node kicked to -0.25 V and x1 to
-0.38 V) spends about 100 ns recovering and then decays with the loop's time constant. 250 ns less
10 % margin leaves about 125 ns for the tail, which must fall from about 60 mV to 1 mV, four time
constants of 30 ns or less. That asks for a loop near 4.4 MHz at ss_cold (pm bench, 4.40 MHz at
76 degrees in the chosen design).

The pair's current is 1.61 uA a device at ss_cold and 2.57 uA at ff_hot (a spread of 1.59, against
the bias's 1.22), and gm1 is 45 uS at ss_cold and 50 uS at ff_hot. With beta = 0.79 and
f_s = 4.4 MHz:

| input | ss_cold | ff_hot | source |
|---|---|---|---|
| loop bandwidth (pm1) | 4.40 MHz | 5.45 MHz | pm, schematic |
| input-referred thermal density | 34.3 nV/rtHz | 42.5 nV/rtHz | opamp_noise, schematic |
| loads against the pair, in power (alpha) | | 0.33 at tt | opamp_noise, per device, first point below |
| thermal noise in band | 2.2 uV | 2.7 uV | opamp_noise |
| flicker at 512 kHz over 3980 Hz | 1.0 uV | 1.1 uV | opamp_noise |
| sampled | 9.8 uV | 13.6 uV | opamp_noise |

The pair's density per device is about twice 2nkT/gm1 in these models, and F is near 1.4. Reaching
8 uV at ff_hot needs the sampled term near 7.5 uV, which is 3.3 times less in power. At the same
f_s that is 3.3 times gm1 at ff_hot, about 8 uA a pair device, against a whole op-amp budget of
about 10.7 uA nominal at ff_hot. No operating point of this stage reaches 8 uV with the settling
rows met.

## Chosen sizes

Currents are at tt with the bench's 1.0 uA bias (operating point of the opamp_loop bench's
straight copy, schematic).

| device | size (W/L, fingers) | current | reason |
|---|---|---|---|
| XM1, XM2 (pair) | 24/2, 8 | 2.1 uA each | weak inversion, gm1 48 uS, the budget left after the output stage |
| XMF (follower) | 6/2, 2 | 0.5 uA | same 3/2 finger as the pair, ratio 4 |
| XMPF (follower source) | 4/4, 2 | 0.5 uA | two fingers of the 0.25 uA pmos diode |
| XMSH (shunt) | 8/1, 4 | 4.7 uA | leaves the follower 0.20 V over saturation at ff_hot |
| XMLA, XMLB (loads) | 2/0.5, 2 | 2.1 uA | gm/ID near 12, drain at 0.50 V at ss_cold |
| XSG0, XSG1 (diode gates) | 0.42/0.15 nmos and pmos | | carry no current |
| XSX0, XSX1 (output gates) | 2/0.15 nmos and pmos | | inside the Miller loop, a few kohm |
| XMPO (output pmos) | 4/0.5, 4 | 4.2 uA | the loads' finger at the loads' gate voltage |
| XMNO (output nmos) | 32/1, 16 | 4.2 uA | sixteen 0.25 uA fingers of the bias diode |
| XCB (nmos gate coupling) | 22 x 22 um MIM | | about three times the nmos gate |
| XCC (Miller) | 21 x 21 um MIM | | about 0.9 pF, for a loop near 5 MHz at ss_cold |
| XRZ (nulling) | res_high_po_0p35, L = 27 | | about 28 kohm, zero near the output pole, damps the rising step at ss_cold |

The load chopper is made of transmission gates. Pmos switches alone, as first wired, could not
pass the drain that drops to the common source while slewing, so x stayed near 0.73 V and the
integrator's rising step read 34 mV at tt.

The input chopper keeps its bootstrapped switches, since the summing node kicks beyond both rails.
Each has a minimum transmission gate beside it, because a bootstrapped switch that was held closed
from power-up has no boost, and at ss_cold it left the op-amp's inputs floating through the reset.
The chop clock now runs crossed while p2 is high in reset, so both sides close with a boost
before every release and the inputs always have a DC path. The keepers stay: without them the
sampled noise rose by 0.3 % (10.12 to 10.15 uV at ss_cold, schematic) and a simulation that starts
at ss_cold lost its DC path to the op-amp's inputs.

## Reset across Ci1

Ci1 is cleared by a T of transmission gates: twelve from the output to a middle node, twelve from
the middle node to the summing node, and one that holds the middle node on vcm while the reset is
open. The output kicks to about 2.2 V and -0.49 V at the start of phase 2 on a full-scale step,
which is 0.6 V beyond the 1.62 V rail at ss and 85 C and 0.49 V below ground at ff_hot. A single
row of gates across Ci1 then conducted with its gate at the rail and its source on the output, and
took charge off the summing node while it was kicked. The inner gates of the T see only the summing
node (2.04 V and -0.32 V at most) against vcm. The falling step at ss, 1.62 V, 85 C went from
-0.4171 to -0.4004 V and the rising step at ff_hot from 0.4048 to 0.3992 V.

The suspected p+ junctions were measured first and are not the cause. With the reset pmos's
junction areas set to zero in a scratch copy the falling step at ss, 85 C read -0.4236 V, worse,
because the summing node then kicked 30 mV higher. Removing the chopper's keepers changed it by
0.1 mV.

Two rows of twelve double the reset resistance, to a time constant near 0.6 us at ss_cold. The
wake bench still settles within its limits (below).

## Linearity and the chop swap

The lin bench's bowl of the first chopped design came from the chop swap, not from the op-amp's
static error. Each swap moves
the pair gate and half of the detector (about 0.5 pF) off the summing node, and the gate takes
with it the charge of the voltage the node has when its switch opens. The first chop clock swapped
about 1 ns after p1 rose, the same edge on which the second integrator's Cs2a, held at vcm through
phase 2, is connected to x1. That charge sharing kicks x1 toward vcm by a fraction of x1 - vcm
(-86 mV from 1.11 V, +34 mV from 0.70 V at tt), and the summing node follows through Ci1 before
the op-amp can answer. The departing gate therefore leaves at a voltage that depends on the
integrator's output, and each swap removed about 0.6 % of Ci1's charge. The lin bench read this
as a gain error of -0.5 % on its straight cycle and -1.3 % on its crossed one, and as the bowl.

The runs below show it (lin bench, schematic, on scratch copies outside the project of the run
before the reset change, at tt unless marked):

| copy | dev_uv | gain error straight, crossed |
|---|---|---|
| as built | 180.1 | -0.53 %, -1.26 % |
| chop clock held straight, reset pulse kept | 13.5 | 0.018 %, 0.023 % |
| detector's pseudo-resistors as linear 1 Tohm resistors | 181.3 | -0.53 %, -1.26 % |
| chopper's keepers removed | 180.8 | -0.53 %, -1.26 % |
| swap on p2's falling edge | 14.2 | 0.016 %, 0.018 % |
| swap on p2's falling edge, at ff_hot | 11.0 | 0.015 %, 0.020 % |

Over phase 1, Ci1's charge (x1 - inn) moves by +1.7 mV in the first cycle after a reset, where
there is no swap, whatever vin is. After a swap it moves by +3.1 mV with x1 at 0.70 V and by
+0.6 mV with x1 at 1.11 V, and all of it within 10 ns of the edge.

The remedy is in the chop clock. Its slave latch is now open while p2 is low, so the swap follows
p2's fall into the non-overlap gap, 0.8 to 1.8 ns after p2 falls and 1.3 to 2.3 ns before p1
rises (chopgen bench, schematic), before p1d moves Cs2a onto x1. Cs1 is then already off the
summing node, and x1 has all of phase 1 to recover before Cs2a samples it. Because the integrators'
reset is released on the same clock edge that ends phase 2, the chop clock holds its own reset
until p1 rises, so the first phase 2 after the release is always straight. The pseudo-resistors and
the keepers play no part. With this clock the extracted op-amp reads 11.1, 3.8 and 37.8 uV at tt,
ss_cold and ff_hot (lin, within the sign-off run of this version); the rest at ff_hot lies in the
q = 1 cycle, as it did before the chopper.

## Starting a simulation

The detector node gc has no DC path but the pseudo-resistors, with a time constant of seconds, so
it keeps whatever charge the simulation starts with. With the master clock low at time zero the
operating point falls in reset with p2 high, where an earlier chop clock opened both sides of the
input chopper. The op-amp's inputs and gc then sat near 0.1 V, gc came up 0.1 V short of the inputs once
the chopper closed, and the op-amp drew 30.6 uA instead of 10.6 uA (integ bench at ff_hot). The integ, lin
and chop benches therefore hold the clock high for their first 50 ns, so the operating point falls
in phase 1 with the chopper straight. The chop bench's held copies get one phase-2 pulse of their
own at 60 ns, so that their straight switches close with a boost and then stay closed.

In the product the modulator leaves power-down with the chopper straight, and gc has settled to
the inputs' average through the pseudo-resistors. The chop clock now runs crossed in reset while p2
is high, so no operating point leaves the inputs without a DC path, and the benches' first 50 ns
in phase 1 are kept only as a known start.

## Measured figures

Every figure is from the extracted op-amp (C-only extraction) in its integrators, with every other
block on its schematic, within `signoff run signoff/cumbra.toml` (the run of this version), and
the op-amp alone from `signoff run signoff/opamp.toml` on a scratch copy of this version.

| figure | limit | ss_cold | tt | ff_hot | bench |
|---|---|---|---|---|---|
| settle_rise_ns, settle_fall_ns | <= 250 | 132, 227 | 190, 181 | 170, 130 | integ |
| slew_rise_vus, slew_fall_vus | >= 5 | 7.40, 28.6 | 25.1, 154 | 33.4, 188 | integ |
| step_rise_v | 0.396 to 0.404 | 0.3976 | 0.4003 | 0.3990 | integ |
| step_fall_v | -0.404 to -0.396 | -0.4027 | -0.3997 | -0.4001 | integ |
| iq_ua | <= 12 | 7.79 | 8.97 | 10.61 | integ |
| iq_ua, ten mismatch samples | <= 12 | | 8.00 to 9.82 | 9.56 to 11.46 | integ |
| pm1_deg, pm1_hold_deg | >= 60 | 77.8, 110.6 | 72.7, 106.2 | 68.4, 100.7 | pm |
| loop crossover, phase 2 (MHz) | | 4.99 | 5.20 | 5.72 | pm |
| pm_deg (op-amp alone) | >= 60 | 73.0 | 68.8 | 64.2 | opamp_loop |
| vn_total_uv | <= 8 | 10.57 | 12.49 | 14.38 | sndr |
| vn_thermal_uv, vn_flicker_uv, vn_sampled_uv | | 2.04, 1.94, 10.19 | 2.37, 2.05, 12.09 | 2.60, 2.28, 13.96 | sndr |
| rejection_db | >= 30 | 63.2 | 52.2 | 48.1 | chop |
| swap: peak, recovery to 0.1 mV | | 24.4 mV, 275 ns | 26.6 mV, 265 ns | 28.9 mV, 359 ns | chop |
| dev_uv | <= 20 | 3.8 | 11.1 | 37.8 | lin |
| int1_dev_mv | <= 10 | 0.67 | 0.19 | 3.95 | wake |

At ss, 1.62 V, 85 C (`--at temp=85`, the same integ runs) the steps read +0.3981 and -0.4000 V,
the rising slew 8.50 V/us and the falling slew 61 V/us. The 20 to 80 % slope of that falling step
is bimodal: with a nulling resistor of 24 kohm or less (schematic) the output's quick drop stops
above the 80 % level and the slope is read in the linear tail, 3.6 to 4.1 V/us, and with 26 kohm
or more the drop passes it. The noise of the flicker column counts the pair's and loads' flicker
at 512 kHz and every other device's in band, as the sndr bench does.

## Attempts on the noise

| point | pair | Cc, RZ | output | noise ss_cold, tt, ff_hot | other effect |
|---|---|---|---|---|---|
| 1 | 30/1, 2.6 uA | 1.7 pF, 33 kohm | 4.0 uA | 9.5, 10.9, 12.1 uV | settle 415 and 406 ns at ss_cold, Iq 11.7 uA at ff_hot |
| 2 | 27/2, 2.4 uA | 1.35 pF, 23 kohm | 3.7 uA | | settle 259 and 273 ns at ss_cold |
| 3 | 24/2, 2.0 uA | 1.0 pF, 21 kohm | 4.0 uA | 10.1, 12.0, 13.9 uV | settle 236 and 193 ns at ss_cold, x1 rings on a 0.2 V rising step at ss_cold |
| 4 (chosen) | 24/2, 2.0 uA | 0.9 pF, 28 kohm | 4.0 uA | 10.6, 12.5, 14.4 uV (extracted) | settle 132 and 227 ns at ss_cold (extracted) |

The first point had the largest Cc and the lowest noise, but its nulling zero sat below the output
pole, and the doublet's 45 ns tail stretched settling. Moving the zero up brought the loop down to
3.1 MHz at ss_cold, which the output stage's gm (about 130 uS into 2.9 pF) limits. Each step toward
the settling rows cost noise, as the equation above says.

## Current with mismatch

Ten mismatch samples at ff_hot read 9.46 to 11.61 uA (integ, `--samples 10`, schematic), against
9.42 to 13.01 uA before. The op-amp's sizes did not change: the reset T adds devices ahead of the
op-amp in the netlist, so the seeds now draw different values, and the margin of 0.4 uA is that of
one set of ten. The op-amp alone with a fixed 1.1 uA bias reads 10.2 to 11.8 uA over twelve
seeds at ff_hot. Its spread is mostly the pair's current (4.9 to 5.9 uA), which the follower
copies through three mirrors: the single 2/1 finger that takes 0.25 uA off the bias diode, the
pmos diode and its two-finger copy, and the follower against the pair. The output stage's current
moves less (4.4 to 4.8 uA), since the quasi-floating gate ties the nmos to the bias diode. The bias
block's own spread adds to both in the integ bench.

## Open items

| item | state | what it needs |
|---|---|---|
| noise | 10.57 to 14.38 uV against 8 (extracted) | a lower noise bandwidth at the end of phase 2 at the same settling speed, or more current than the 12 uA row leaves |
| linearity at ff_hot | 37.8 uV against 20 (extracted), in the q = 1 cycle | the op-amp's slow internal nodes, as before the chopper |
| rising 0.2 V step at ss_cold in the running integrator | overshoots by about 40 mV, 1 mV reached after 370 ns (steps.sp in the sndr bench) | settled inside the 472 ns window, but the model's fit of that edge turns it into a second harmonic |
| gc at start-up | set only by the pseudo-resistors | a switch that ties gc to the inputs in power-down would make it independent of history |
