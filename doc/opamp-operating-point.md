# First op-amp operating point

The first integrator's op-amp (cells/opamp.spice) must settle a 0.4 V step to 1 mV in 250 ns at
ss_cold, draw at most 12 uA at ff_hot with mismatch, and add at most 8 uV of noise referred to its
input. This document works the three together, gives the currents and sizes that were chosen, and
lists what the schematic measures. The short answer is that the 8 uV share does not close at this
current with the class AB stage as it stands, and the chosen point trades a little noise for the
settling and quiescent rows.

## Design equations

The noise that the model uses is the in-band term (flicker and white noise from 20 Hz to 4 kHz)
and the thermal noise sampled on the integrator at the end of phase 2, folded into the band:

    vn_total^2 = vn_inband^2 + vn_sampled^2
    vn_sampled^2 = 4kT beta (1 + alpha) / (3 Cc OSR)

Here beta = Ci1/(Ci1 + Cs1 + Cp) is the feedback factor, Cc the Miller capacitor, OSR = 128 and
alpha the noise of every device other than the input pair, relative to the pair. The linear part
of the settling needs a loop bandwidth f_s = beta gm1/(2 pi Cc) at ss_cold. Eliminating Cc between
the two, with the sampled term taken at ff_hot (358 K) and the MIM spread of 1.25 between those
corners, gives the condition on the pair's transconductance at ss_cold:

    gm1(ss_cold) >= 2 pi f_s x 1.25 x 4kT(358 K) (1 + alpha) / (384 vs^2)

vs is the sampled share of the 8 uV once the flicker is taken out.

## Working the numbers

With 4 uV of flicker, vs = sqrt(8^2 - 4^2) = 6.9 uV. The budget's alpha = 0.5 and f_s = 4.5 MHz
give gm1 = 57 uS at ss_cold, as the plan found.

The schematic moves three of these inputs, all against the design:

| input | budget | measured | run |
|---|---|---|---|
| f_s that meets 250 ns at ss_cold | 4.5 MHz | 3.9 MHz (232 ns) | pm and integ, ss_cold |
| alpha | 0.5 | 1.1 (the pair is 47 % of the sampled power) | opamp_noise, tt, per-device |
| pair term against 4kT beta/(3 Cc OSR) | 1 | 2.2 in power | opamp_noise, tt |
| gm1/ID of the pair at ss_cold | | 28 /V | op-amp operating point, ss_cold |

The class AB stage ends the large-signal part early enough that 3.9 MHz settles the falling step
in 232 ns, so f_s helps. The factor 2.2 is measured and not separated into its causes. It holds the
pair's weak-inversion noise (2nkT/gm per device rather than 8kT/(3gm)) and a noise bandwidth wider
than beta gm1/(4 Cc) at 64 to 71 degrees of margin. With f_s = 3.9 MHz, alpha = 1.1 and the factor
2.2 in the numerator, the condition asks for 152 uS at ss_cold. At 28 /V that is 5.4 uA in each
pair device at ss_cold. The pair's current rises 2.0 times from ss_cold to ff_hot (1.26 to 2.53 uA
in the chosen design), so the pair alone would draw 21.7 uA at ff_hot, against 12 uA for the whole
op-amp. Even the budget's case (57 uS, alpha = 0.5, no factor) needs 8.1 uA in the pair at ff_hot,
which with the follower, bias branch and output stage (4.9 uA at ff_hot) comes to 13 uA.
No operating point of this circuit closes the 8 uV share with 10 % margin on the 12 uA row.

Flicker does not close either. At tt the pair gives 9.9 uV and each mirror load 7.4 uV in band, so
4 uV of flicker needs about 20 times the area of both. The larger devices were simulated and each
step of area cost more in sampled noise or margin than it saved in band (see the design notes):

| change (tt) | in band | sampled | total | other effect |
|---|---|---|---|---|
| first cut | 17.7 uV | 13.3 uV | 22.2 uV | settle_fall 266 ns at ss_cold |
| pair 42/2 (twice the area) | 14.9 uV | 16.1 uV | 21.9 uV | settle_fall 247 ns at ss_cold |
| pair 63/6 and follower 18/6 (nine times) | 14.0 uV | 36.9 uV | 39.5 uV | phase margin 57 degrees |
| loads 32/2 (eight times) | 15.0 uV | 18.2 uV | 23.6 uV | phase margin 65 degrees |
| loads 32/4, pair 42/4, 0.8 pF on the follower's drain | 8.8 uV | 17.2 uV | 19.3 uV | rising slew 2.9 V/us at ss_cold |

The sampled term grows with the pair's area because the follower's noise on the common source
reaches the summing node through the pair's gate capacitance and the slow load mirror. A capacitor
from the follower's drain to its source or to ground removes most of that path (23.4 to 13.7 uV
sampled with the pair at 42/4), but it slows the follower, so the rising slew at ss_cold falls to
2.9 to 4.2 V/us.

Closing the 8 uV share therefore needs a different input stage or more current, not resizing.
The leads that remain are a bias for the op-amp with less spread than the beta multiplier's
(the pair's current doubles from ss_cold to ff_hot, while weak-inversion gm and the MIM spread
need about 1.23), and a quieter common source that does not slow the follower.

## Chosen point

The chosen point keeps the first cut's input stage and moves the compensation and the bias
branches. All figures are at tt with the noise bench's 1 uA bias, schematic.

| device | size (W/L, fingers) | current | reason |
|---|---|---|---|
| XM1, XM2 (pair) | 21/2, 7 | 1.83 uA each | weak inversion, gm1 41.7 uS, same finger as the follower |
| XMF (follower) | 6/2, 2 | 0.51 uA | sets the pair at 3.5 times its current |
| XMPF (follower source) | 4/4, 2 | 0.51 uA | two fingers of the 0.25 uA pmos diode |
| XMNB (bias diode) | 8/1, 4 | 1 uA | four 0.25 uA fingers, so that the pmos branch can take one |
| XMNP, XMPB (pmos bias branch) | 2/1 and 2/4, 1 | 0.25 uA | half the first cut's current |
| XMLA, XMLB (loads) | 8/1, 2 | 1.83 uA | larger loads cost margin and sampled noise |
| XMNO (output nmos) | 22/1, 11 | 2.91 uA | eleven 0.25 uA fingers |
| XMPO (output pmos) | 14/1, 1 | 2.91 uA | |
| XCC (Miller) | 19 x 19 um MIM | | 0.73 pF, for beta GBW of 3.9 MHz at ss_cold |
| XRZ (nulling) | res_high_po_0p35, L = 32 | | 33 kohm, zero near the output pole with the layout's wiring |

The op-amp draws 7.34 uA at tt (5.22 uA at ss_cold, 9.93 uA at ff_hot) in the noise bench, and
the pair's gm1 is 35.5, 41.7 and 48.6 uS at ss_cold, tt and ff_hot.

## Measured figures

The op-amp was drawn after this point was chosen (layout/opamp.py). Its extracted wiring took
about 4 degrees from the op-amp's own loop (opamp_loop, from 61.9 to 57.9 degrees at ff_hot with a
25 kohm nulling resistor), so the resistor went to L = 32, about 33 kohm, which gives 66.1, 67.8
and 64.0 degrees at tt, ss_cold and ff_hot on the extracted netlist (`signoff run
signoff/opamp.toml`).

Every figure below is from the extracted op-amp (C-only extraction) in its integrators, with the
bootstrapped switches and every other block on its schematic. The rows come from a `signoff run
signoff/cumbra.toml` on a clean clone, and the opamp_loop figures from `signoff sim
signoff/cumbra.toml opamp_loop --corner CORNER`. You can print the per-device noise behind the
tables above by giving the opamp_noise deck's `noise` lines a last argument of 1 and adding
`print all` after each, on the schematic (`--schematic`).

| figure | limit | ss_cold | tt | ff_hot | bench |
|---|---|---|---|---|---|
| vn_total_uv | 8 uV | 20.7 | 23.2 | 25.9 | opamp_noise |
| vn_inband_uv | | 16.8 | 17.7 | 18.5 | opamp_noise |
| vn_sampled_uv | | 12.1 | 15.0 | 18.0 | opamp_noise |
| settle_rise_ns | <= 250 | 243 | 183 | 137 | integ |
| settle_fall_ns | <= 250 | 185 | 145 | 101 | integ |
| iq_ua | <= 12 | 4.85 | 7.09 | 9.83 | integ |
| iq_ua, 10 mismatch samples | <= 12 | | 6.51 to 8.08 | 9.16 to 10.97 | integ |
| pm1_deg, pm1_hold_deg | >= 60 | 75.1, 95.7 | 73.0, 94.1 | 70.8, 91.2 | pm |
| pm2_deg, pm2_hold_deg | >= 60 | 98.9, 111.0 | 99.0, 112.2 | 99.3, 113.3 | pm |
| pm_deg (op-amp alone) | >= 60 | 67.8 | 66.1 | 64.0 | opamp_loop |
| DC gain (op-amp alone) | | 79.2 dB | 80.7 dB | 81.0 dB | opamp_loop |

The integ bench's slew figures (20.6 V/us or more at every corner) start after the output's
quick recovery from the summing node's kick, which the larger nulling resistor passes, so the
settling rows are the ones that bind. With only inn stepping and no kick (opamp_slew, the op-amp
alone), the falling slew at ss_cold is 4.25 V/us and the falling step settles in 264 ns. That bench
has no row. It is most likely slower than the integrator because no summing-node kick turns on
the class AB current early.

Over ten mismatch samples on the schematic before the layout (integ, ss_cold, `--samples 10`)
settle_rise spanned 147 to 247 ns and settle_fall 204 to 254 ns, so the settling margin at ss_cold
is thin with mismatch. The settling rows are judged on the nominal devices.
