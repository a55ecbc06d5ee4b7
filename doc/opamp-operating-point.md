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
| XRZ (nulling) | res_high_po_0p35, L = 24 | | 25 kohm, zero near the output pole |

The op-amp draws 7.34 uA at tt (5.22 uA at ss_cold, 9.93 uA at ff_hot) in the noise bench, and
the pair's gm1 is 35.5, 41.7 and 48.6 uS at ss_cold, tt and ff_hot.

## Measured figures

Every figure is from `signoff sim signoff/cumbra.toml BENCH --corner CORNER`, schematic. You can
print the per-device noise behind the tables above by giving the opamp_noise deck's `noise` lines
a last argument of 1 and adding `print all` after each.

| figure | limit | ss_cold | tt | ff_hot | bench |
|---|---|---|---|---|---|
| vn_total_uv | 8 uV | 20.6 | 23.1 | 25.7 | opamp_noise |
| vn_inband_uv | | 16.8 | 17.7 | 18.5 | opamp_noise |
| vn_sampled_uv | | 11.9 | 14.8 | 17.8 | opamp_noise |
| slew_rise_vus | >= 5 | 6.73 | 41.5 | 45.7 | integ |
| slew_fall_vus | >= 5 | 5.59 | 5.66 | 14.4 | integ |
| settle_rise_ns | <= 250 | 159 | 160 | 85 | integ |
| settle_fall_ns | <= 250 | 232 | 172 | 127 | integ |
| iq_ua | <= 12 | 4.80 | 7.10 | 9.92 | integ |
| iq_ua, 10 mismatch samples | <= 12 | | | 9.15 to 11.27 | integ |
| step_rise_v | 0.396 to 0.404 | 0.399 | 0.397 | 0.383 | integ |
| step_fall_v | -0.404 to -0.396 | -0.390 | -0.356 | -0.315 | integ |
| pm1_deg | >= 60 | 71.1 | 67.1 | 64.6 | pm |
| pm1_hold_deg | >= 60 | 84.6 | 82.3 | 79.4 | pm |
| pm2_deg, pm2_hold_deg | >= 60 | 99.4, 111.0 | 99.1, 112.2 | 99.1, 113.2 | pm |
| pm_deg (op-amp alone) | >= 60 | 65.5 | 63.8 | 61.9 | opamp_loop |
| int1_dev_mv at dv | <= 10 | 0.16 | 0.26 | 3.23 | wake |
| int2_dev_mv at dv | <= 10 | 0.20 | 0.30 | 3.64 | wake |
| ipd_na | <= 200 | | | 15.5 | pd |
| iact_ua (whole modulator) | <= 60 | | 26.6 | | mod |
| mean_err_pct | <= 3 | | 0.625 | | mod |

At the crossing of ss, 1.62 V and 85 C (integ, `--at temp=85`) the falling slew is 45.4 V/us, but
the steps read 0.353 and -0.321 V. The steps at tt, at ff_hot and at that crossing lose charge,
mostly on the falling edge. The summing node is kicked to 1.5 to 1.7 V there, which most likely
forward-biases the junctions of the top-plate switch in its vcm wells, so the loss is expected to
follow that switch rather than the op-amp. At ff_hot with a 1.62 V supply (`--at vdd=1.62`) the
slews are 32.8 and 62.5 V/us and the settles 115 and 144 ns.

The settling and slew rows of the first integrator hold at every corner on the nominal devices,
and the noise row stays open as worked out above. The settling margin at ss_cold is thin with
mismatch. Over ten samples (integ, ss_cold, `--samples 10`) settle_rise spans 147 to 247 ns,
settle_fall 204 to 254 ns and slew_fall 5.26 to 6.08 V/us, and iq spans 4.24 to 5.80 uA.
