# Design notes

Each entry is a failure met while building the circuit, with its cause and the fix. Figures are
from runs of `signoff sim signoff/cumbra.toml BENCH --corner CORNER`. They are schematic unless
the entry says the first op-amp was extracted, as it is in every bench once the op-amp was drawn
(the op-amp layout notes, the pm bench and linearity entries, and the tone entry).

## Op-amp

**Power-down current of 11.5 uA.** The first cut clamped the shunt's gate to vss in power-down.
The follower then conducted from the common source into that clamp, fed by the pull-ups on the load
nodes. A switch in the shunt's source now breaks the path instead, and the op-amp draws 0.014 nA
powered down at tt and 0.089 nA at ff_hot (opamp_dc).

**Operating point failed at ss.** The quasi-floating gate's DC path was first one NMOS of L = 40 um,
which the continuous models reject, and then one of L = 20 um, whose slow-corner bin has a negative
pclm. The path is now a chain of five 0.42/8 devices in triode, about 0.2 us with the 0.4 pF
coupling capacitor.

**Pair-to-follower current ratio drifted with the corner.** The follower (6 um) and the pair
(21 um) first sat in different width bins of the models, so the 3.5 ratio moved with the corner.
Both are now built of the same 3 um finger, and every NMOS mirrored from the bias diode of the same
2 um finger. A residual spread of 3.6 to 4.4 times the bias current remains.

**Slew against phase margin.** The nulling resistor sets both. With 20 kohm the op-amp alone
slewed 13.3 and 10.6 V/us but had 59.8 degrees of margin at tt and 56.5 at ff_hot. With 32 kohm it
has 66 to 70 degrees and slews 9.1 and 7.5 V/us at tt (opamp_slew), which meets the specification's
5 V/us but not the 10 V/us of the op-amp's own bench. The falling edge is the slow one at ss_cold
(5.0 V/us), because the PMOS diode load has little headroom at 1.62 V and -40 C.

**DC window bench held only the output.** With the kick applied, the pair's current had nowhere to
go, so the bench now also holds the first stage's output at its rest value.

## Op-amp noise and settling

Figures in this section are from `signoff sim` on the schematic. The operating point behind them is
worked out in the op-amp operating-point document.

**Slow tail on the falling step at ss_cold.** settle_fall read 266 ns (integ, ss_cold). x1 undershot
to 0.6950 V at 200 ns and crept back to 0.6978 V, and the summing node followed it, 2 mV below
its final level. The quasi-floating gate was not the cause. With three devices in its chain
instead of five the tail read 252 ns, and with seven 282 ns. The tail is the linear recovery from
the class AB overshoot at a loop bandwidth of 3.1 MHz (pm, ss_cold), about 50 ns a time constant.
Cc is now 0.73 pF instead of 1.0 pF and the nulling resistor 25 kohm instead of 17 kohm, which gives
3.9 MHz at 71 degrees and 232 ns. The falling slew there rose from 4.73 to 5.59 V/us. A larger
resistor alone (1.0 pF with 25 kohm) lowered the rising slew to 3.7 V/us, since the Miller current
then drops more voltage across it.

**A larger input pair raised the sampled noise.** Nine times the pair's area (63/6 with the
follower at 18/6) cut the in-band noise from 17.7 to 14.0 uV but raised the sampled term from 13.3
to 36.9 uV (opamp_noise, tt). The follower's noise on the common source reaches the summing node
through the pair's gate capacitance and through the load mirror, whose pole is slow. Twice the
area (42/2) still raised the sampled term from 14.8 to 16.1 uV and brought settle_fall to 247 ns at
ss_cold, so the pair is unchanged.

**A capacitor on the follower's drain stopped the class AB action.** 0.8 pF from the follower's drain
to ground, or 0.2 pF to the common source, halved the sampled noise of a large pair, but the
follower could then not pull the common source down on a rising step. The rising slew fell to 2.9
and 4.2 V/us at ss_cold (integ), so the stage keeps no capacitor there.

**Larger loads cost phase margin.** Loads of 32/4 with a 42/4 pair brought pm1 to 46 degrees at
ss_cold, and loads of 32/2 alone to 65 degrees with 18.2 uV of sampled noise against 13.3 uV
(opamp_noise, tt), because the mirror pole falls with the gate area. The loads stay at 8/1.

**Quiescent current near the limit with mismatch.** The first cut drew 10.35 uA at ff_hot and up to
11.75 uA over ten mismatch samples (integ). The pmos bias branch now takes one 0.25 uA finger of
a four-finger diode, and the output stage 2.75 uA instead of 3 uA, which gives 9.92 uA and at most
11.27 uA.

## Chopped first op-amp

Figures in this section are from `signoff sim` on the schematic, with Cs1 = 3 pF and Ci1 = 12 pF,
unless an entry says extracted.

**Rising step of 34 mV.** The first load chopper was four PMOS switches. While slewing, the pair's
drains drop towards the common source, which a PMOS alone does not pass, so the second stage's gate
stayed near 0.73 V and the integrator's rising step read 34 mV at tt (integ). The load chopper is
now made of transmission gates.

**Settling of 415 ns at ss_cold.** With Cc raised for the larger load, the 33 kohm nulling resistor
put its zero below the output pole, and the doublet left a 45 ns tail (integ, ss_cold). About
21 kohm puts the zero just above the pole, and the rising step settles in 236 ns.

**Pair current spread of 1.64.** At L = 1 the pair and the follower sat at different drain
voltages, so the ratio that sets the pair's current moved with the corner, and the op-amp drew
11.7 uA at ff_hot. At L = 2 the spread is 1.59 against the bias's 1.22.

**Inputs floating through the reset.** A bootstrapped switch boosts only on a closing edge. With the
chop clock held straight from power-down, the input chopper's switches closed unboosted, and at
ss_cold they left the op-amp's inputs floating through the integrators' reset: the detector's node
came up 70 mV low and the op-amp drew 23 uA after the release. Minimum transmission gates beside the
chopper's switches give the inputs a DC path, and the chop clock now runs crossed in every reset
phase 2, so both sides of the chopper close boosted before the release.

**Both chopper sides open at the start.** The first version of that reset pulse opened the straight
side in reset phase 2 without closing the crossed one. A bench that starts enabled with the clock
low then began with no DC path to the op-amp's inputs, the detector's node started 0.1 V low, kept
that error through its pseudo-resistors, and the op-amp drew 30.6 uA at ff_hot. The crossed side now
closes instead, and integ, lin and chop also start in phase 1.

**Reset gates leaking under the kick.** On a full-scale step of the integ bench the output kicks about
0.6 V past the rail (2.2 V at ss, 1.62 V, 85 C, and -0.49 V at ff_hot), which turns on a reset gate
whose gate sits at that rail. The gates across Ci1 took charge off the summing node: the falling step
read -0.4171 V at ss, 1.62 V, 85 C and the rising step 0.4048 V at ff_hot. Zero junction areas on the
reset gates made it worse, so it is the channel. The reset is now a T, twelve gates from the output
to a middle node that a thirteenth holds at vcm while open, and twelve to the summing node. The steps
read -0.4004 and 0.3992 V.

**Linearity of 178 uV from the swap's timing.** The swap first came about 1 ns after p1 rose, on the
edge where the second integrator's Cs2a, charged at vcm, meets x1. That charge sharing kicked x1 by
-86 mV from 1.11 V and +34 mV from 0.70 V at tt, the summing node followed through Ci1, and the pair
gate that left the island carried a charge that depended on the output, about 0.6 % of Ci1's. The lin
bench read a bowl of 178 uV at tt and 121 uV at ff_hot, with gain errors of -0.53 and -1.26 %. A frozen
chopper read 13.5 uV, and linear resistors in place of the detector's pseudo-resistors or no keepers
changed nothing (scratch copies at tt). The state now changes as p2 falls, with the summing node at
rest and before Cs2a reaches x1, and the chop clock holds its reset until p1 is high so that the
release cannot race that edge. A scratch copy with the swap there read 14.2 uV at tt and 11.0 uV at
ff_hot.

**Noise of the sampled term.** Chopping leaves about 1 uV of flicker in band, and the sampled thermal
noise sets the total. Three operating points were run (opamp_noise, schematic):

| point | pair | Cc, nulling resistor | output stage | noise at ss_cold, tt, ff_hot | other effect |
|---|---|---|---|---|---|
| 1 | 30/1, 2.6 uA | 1.7 pF, 33 kohm | 4.0 uA | 9.5, 10.9, 12.1 uV | settling 415 and 406 ns at ss_cold, Iq 11.7 uA at ff_hot |
| 2 | 27/2, 2.4 uA | 1.35 pF, 23 kohm | 3.7 uA | not run | settling 259 and 273 ns at ss_cold |
| 3, chosen | 24/2, 2.1 uA | 1.0 pF, 21 kohm | 4.2 uA | 10.1, 12.0, 13.9 uV | settles |

The sampled term is 2 pi n kT (1 + alpha) F f_s/(gm1 OSR). Settling at ss_cold needs f_s near 4.4 MHz,
and 8 uV at ff_hot would need about 8 uA in each pair device there, against about 10.7 uA for the
whole op-amp. The op-amp operating-point document works the numbers.

## Bias

Figures in this section are from the bias_corners, bias_wake and startup benches on the schematic.

**Stacked VGS left no headroom.** The first branch that put a VGS across the poly resistor used an
NMOS follower on the sensing device's drain. That node needs two VGS, one of them with body effect,
so it sat at the rail at tt and ss_cold and the loop never regulated. An inverting NMOS now drives a
PMOS mirror that feeds the resistor, which needs one VGS, and the node sits at 0.77 to 1.01 V.

**VGS loop oscillated.** With a 1/4 gain device in weak inversion and 50 fF of Miller capacitance,
the loop's gain near 15 put its crossing near 100 MHz, and its output swung between 0.13 and 0.93 V
at tt. A 0.42/10 gain device in strong inversion and 0.5 pF of Miller capacitance settle it, and
ib1 reaches 2 % of its final value 0.7 to 1.4 us after en.

**Switched-capacitor beta multiplier relaxed.** A beta multiplier whose resistor is a switched MIM
capacitor would give a current in proportion to T times C, which is what the first op-amp needs.
Tried at tt in a scratch deck (3.2 pF switched, ideal clocks through 1 kohm), it spiked to 24 uA
every cycle around a mean of 1.1 to 2.0 uA with a 2.4 pF hold capacitor, and with 9.6 pF sat near
0.02 uA between bursts of 29 uA every 25 us. In weak inversion the two NMOS have equal gm at equal
current, so with their source node held by a capacitor the loop has no fast restoring force. A hold
capacitor several times the switched one would settle it, but then not within the wake time, so the
bias sums a PTAT unit and a VGS unit instead. That sum follows T times C only at the specification's
corners, where the resistor and the capacitor move together: at ss, 1.62 V, 85 C it gives 0.66 of
the current that T times C asks, against 0.75 with the beta multiplier alone.

**Bench loads of the wrong size.** The bias benches loaded ib1 with a 4/2 diode instead of the first
op-amp's 8/1 diode of four fingers, which put the load at 0.599 V instead of 0.553 V at tt. The
benches now load each output with its op-amp's own diode.

## Op-amp layout

Figures in this section come from `signoff run signoff/opamp.toml`, on the netlist that Magic
extracts from layout/opamp.py.

**End dummies counted as devices.** The first drawing tied the gate of each end dummy to its rail
(vss in the pair, vdd in the loads) with both of its diffusions on the drain beside it. LVS found
two NMOS and one PMOS more than the schematic, because netgen drops a dummy only when all of its
terminals are on one net. Each dummy's gate is now tied to the column that it shorts.

**Guard ring of the pair tied only through the substrate.** Once the dummies left vss, the pair's
row had no vss track, so its ring was tied to nothing in metal. LVS still matched, because Magic
joins every p-tap through the substrate. Every row now gets a track for its ring's net, contacted
to the ring's right side.

**Inputs coupled to the high-impedance nodes.** With the risers in name order, inn and inp sat
side by side and next to out, which gave 9.8 fF from inn to inp and 3.8 fF from out to inp. In the
pair's row the tracks were shared out alternately, so inn ran beside x (4.7 fF) and inp beside d
(4.3 fF). The placement list now fixes the riser order and the pair row's track order, which
leaves 0.6, 0.5, 1.8 and 0.4 fF for these four.

**Extracted margin under 60 degrees.** Redrawn for the retuned op-amp (Cc of 0.73 pF and a
25 kohm nulling resistor), the op-amp's own loop read 59.8, 61.4 and 57.9 degrees at tt, ss_cold
and ff_hot on the extracted netlist (signoff/opamp.toml), about 4 degrees under the schematic. The
resistor is now 33 kohm (L = 32), which gives 66.1, 67.8 and 64.0 degrees. At 41 kohm the margin
rose further, but settle_rise at ss_cold grew to 289 ns on a slower tail, so 33 kohm was kept
(integ, 229 and 244 ns there).

**Short gates refused.** The drawing script kept gates at 0.4 um or more, because at 0.15 um a
gate's contact would sit 0.045 um from the next column's local interconnect, where 0.17 um is the
rule. The load chopper's switches are 0.15 um long, so the script now draws a poly pad under the
contact of a gate under 0.27 um, and stops with a message if a neighbouring column's track runs
beyond a gate under 0.4 um.

**Extracted margin of 60.2 degrees with the chopper.** The first drawing of the chopped op-amp read
60.24 degrees at ff_hot on its extracted netlist against 63.09 on the schematic. Removing groups of
extracted capacitors showed 2.3 degrees on the mirror nodes a, b and gl, through the mirror pole
and the nulling resistor's pole, and 1.0 on gn. Free tracks beside a and b, the output row under the
capacitors, gn and out on opposite sides of their row and a reversed gate chain bring it to 60.96
degrees. Placing x beside gl made it worse (60.79 degrees, 2 fF between them).

## Clock generator, comparator and reference switch

**Comparator decided +5 mV as 0.** The NAND SR latch loaded the two StrongARM outputs differently
depending on q, since one series NMOS channel was formed and the other was not. Both outputs now
drive identical inverters, and a NOR latch sits behind them.

**Kickback offset.** A 2/0.15 pair with a strong tail decided in 0.3 ns, while a 4 mV kick on inp
from its 2 kohm source was still decaying, which gave 2 to 4 mV of offset. A 1/0.15 pair with a
0.42/1 tail integrates for about 2 ns, so the kick is now near 1 mV and +-1 mV is decided right at
every corner (comparator).

**Non-overlap out of its window.** gap12 was 16.5 ns at ss_cold with a 100 kohm comparator window,
and gap21 was 2.5 ns at ff_hot. The window resistor is now 75 kohm and p1d's delay 53 kohm, and two
0.42/1 inverters in the p2d feedback lengthen gap21 to 3.45 ns at ff_hot (clkgen).

**Leakage of short PMOS devices.** A 0.15 um PMOS leaks 57 nA per um of width at ff_hot, against
1.4 nA at 0.18 um and 0.002 nA at 0.25 um. Every logic PMOS that can sit off in power-down is
0.25 um long, and the input inverters are 0.18 um.

## Benches

**Clock bench threshold.** The clkgen bench first took its 50 % level from v(p1d) at t = 0. At
ss_cold the operating point left the latches midway, so false crossings appeared. The threshold now
comes from the supply node.

**Wake bench compared unlike quantities.** The integrator outputs at dv (the end of a phase 2) were
held against the twin's average over a whole cycle, which includes the reset kicks of phase 2, so
wake_int1 read 10.3 mV at tt. The twin is now read at the same clock phase eight cycles later, and
the figure is 0.54 mV.

**Whole-circuit runs too slow.** One clock cycle of one modulator took 2.7 s at reltol = 1e-4
(wake at tt, 16 us with two modulators in 86 s), and mod still took 777 s at tt with
reltol = 1e-3 and KLU.
XSPICE lowers trtol from 7 to 1 when bridges are present, which roughly triples the time points.
The whole-circuit decks now run with KLU and xtrtol = 7, and mod and pd also at reltol = 1e-3,
which leaves the bit counts at tt unchanged (26, 70 and 95 of 128) and brings a cycle to about
0.6 s. wake keeps reltol = 1e-4, because with both relaxations its int1_dev_mv read 5.95 mV at
ff_hot against 3.26 mV at full accuracy. The integ bench has no bridges and keeps its defaults.

**Trapezoidal ringing read as slow bias settling.** bias_wake first read 6.9 us to the 2 % band at
ss_cold and 4.8 us at ff_hot. The bias's nodes had settled within 0.5 us, but its branch current
alternated by about 10 % from one time point to the next, the ringing that the trapezoidal rule
leaves on a current into a capacitive node, and it decayed only slowly. The bench now integrates
with Gear's method and reads 0.62 us at ss_cold. The wake bench takes the bias current at dv as
its mean over the last 100 ns instead of a single point.

**Phase swap lost the supply level.** The pm bench swaps the phase levels with `alter` between its
two AC analyses. An `alter` that named a vector of the operating point failed once the first AC
analysis had opened its own plot, because ngspice keeps vectors per plot. The level now travels in a
shell variable (`set supply = "$&vsupply"`), and the same is done for every value that a deck
carries from one analysis to the next.

**Comparator margin read before the first decision.** The comparator's precharge starts one cycle
after en is sampled, so the first decision falls in cycle 1, and a margin bench that read cycle 0
measured the power-up state of the latch. The cmp_margin deck now sets the previous decision in
cycles 0 and 1 and measures from cycle 2 on.

**Trip point beyond the search range.** With mismatch at ff_hot the comparator's trip point lay
up to 69 mV from vcm (cmp_margin, 10 samples), outside the first search window of a few tens of
millivolts, so a bisection that assumed a small offset settled on its end stop. The deck now bisects
each trip point over +-96 mV to 0.375 mV in nine steps, and the decision margin is taken 1 mV past
the trip point found.

**Decision window too short under mismatch.** With a 75 kohm window resistor one of ten mismatch
samples at ff_hot decided 0.99 ns before p2d rose. The resistor is now 100 kohm, which gives
pc-to-p2d of 5.1 ns at ff_hot, 7.0 ns at tt and 11.2 ns at ss_cold (clkgen). The cost is the
gap from p1 to p2, which grows to 16.4 ns at ss_cold and still leaves phase 2 more than 470 ns.

**Trip points read at a loose tolerance.** The cmp_margin deck first ran its bisections at
reltol = 1e-3 with 5 ns steps. That tolerance allows about 2 mV on a node, and with mismatch at
ff_hot the trip points came out 35 to 60 mV away from a run with 0.2 ns steps, so two of ten
samples then missed the comparator's flip 1 mV past the trip point and gave no margin. The deck now
keeps the default reltol of 1e-4, which puts the trip point within 0.8 mV of the 0.2 ns run in
89 s a sample instead of 270 s.

**Previous decision not set past a 20 mV offset.** The deck first set the previous decision with
cycles 0 and 1 at 20 mV below (or above) the test level. Where the offset passed 20 mV, as in a
third of the mismatch samples, those cycles decided the other way, so the search ran with the wrong
history and the decision it timed had no edge to find. Cycles 0 and 1 now sit at 200 mV to the
side.

**Decisions at 1 mV moved with the time steps.** A run 1 mV past each trip point, with the
bisection's own input history, still decided the wrong way in three of ten samples at tt, and the
bisection's own steps were not monotonic within about 1 mV. At reltol = 1e-4 the numerical error
of the StrongARM's regeneration is worth about 1 mV at its input. The deck now runs at
reltol = 1e-5, where every sample decides as expected, the hysteresis reads 0 within the 0.375 mV
step (it read up to 1.9 mV before), and a sample takes about 2 minutes.

**A comparison in `let` wrote a file.** In a control block, `let flipped = q_read > half` is read
as `let flipped = q_read` with its output sent to a file named half, so the flag held the voltage
itself. Comparisons in `let` use `gt` and `lt`, and `>` is safe only inside `if`.

**Loop gain measured with floating boosted gates.** The pm bench's operating point leaves the
bootstrapped switches' boost capacitors open, so each closed switch's gate settled near vdd by
leakage, one threshold short of its boosted level, and at ss_cold the top-plate switch was off.
The bench now feeds the switch networks and their phase levels from vdd + vcm, which puts a closed
switch's gate one supply above a terminal at vcm, as the boost does while switching.

**Op-amp driven to a rail by junction leakage.** With the bootstrapped switches the summing node
leaks to vss through their n+ junctions, and the pm bench's 1 Tohm DC feedback turned picoamperes
into volts, so the first op-amp sat at a rail with a loop gain of -27 dB at 100 Hz (pm, tt). The
feedback resistor is now 100 Mohm, whose pole lies below 300 Hz.

**mod and agree past their time-outs.** With the chopped first op-amp, the whole-modulator decks
take about 22 CPU-minutes a corner, and a CI run that shared its 8 cores with three other long
simulations timed mod out at 30 minutes and agree at 40 (`.ci/run`, clean clone). A 25 us scratch
copy of mod at tt (extracted op-amp) spends about 40 % more with the chop clock running than with
it held. Every time-out of signoff/cumbra.toml is now doubled (patience = 2); a lighter chop clock
would be the lasting fix.

## Bootstrapped switches

Every switch of the integrators whose terminal leaves the 0.7 to 1.1 V window is now a bootstrapped
NMOS (cells/bsw.spice) with its body at vss. While the switch is open, a 0.13 pF MIM capacitor is
charged to vdd. While it is closed, the capacitor sits between the switch's a terminal and its gate,
so the gate rides one supply above the signal and R_on stays nearly flat over 0.5 to 1.3 V. Every
n+ junction then sits above vss and every n-well at or above vdd, so none is forward-biased at any
input level. The boost follows terminal a and draws its charge from it, so a is placed on the side
where that charge does no harm. The gate is discharged into the clock line itself.

| instance | a | b | phase | reason |
|---|---|---|---|---|
| Xsin | vin | Cs1 bottom | p1d | vin spans 0.5 to 1.3 V |
| Xstop1 | vcm | Cs1 top | p1 | the top plate is kicked at the start of phase 2 |
| Xstop2 | Cs1 top | summing node | p2 | the summing node is kicked at the start of phase 2 |
| Xsxa | Cs2a bottom | x1 | p1d | x1 swings 0.6 to 1.2 V (minimum width) |
| Xsva | Cs2a bottom | vcm | p2d | the plate is at the x1 level when it closes |
| Xsvb | Cs2b bottom | vcm | p1d | the plate is at 0.5 or 1.3 V in phase 2 |

The reset across Ci1 is six transmission gates in parallel. The switches of the second integrator's
summing node stay on the vcm-well cell (cells/sw.spice), since that node moves by about 0.1 V
(integ).

| figure (schematic, default 2 um width) | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| worst R_on over 0.5 to 1.3 V | 0.487 kohm | 0.562 kohm | 0.449 kohm | bsw_ron |
| gate drive at 1.3 V | 1.66 V | 1.51 V | 1.78 V | bsw_ron |
| worst gate-to-channel voltage of any device | 1.80 V | 1.62 V | 1.98 V | bsw_ron |
| worst terminal current, closed or open, at 0.5 and 1.3 V | 0.015 nA | 0.015 nA | 0.021 nA | bsw_leak |

The first integrator's steps, read by integ, are now inside the 1 % window at every corner, and
settle_fall meets 250 ns at ss_cold (245.8 ns, against 266 ns for the first cut). Both slews stay
below 5 V/us at ss_cold. The falling one was 4.73 V/us in the first cut, and the rising one was
5.27 V/us, because the vcm wells then clamped the summing node during the bench's 1.6 V step, at
the cost of the charge they passed. Now the node swings below vss (-0.25 V at tt) and the op-amp
recovers more slowly. The table below is from the first cut's op-amp. With the redesigned op-amp,
extracted, the slews read 20.6 and 38.9 V/us at ss_cold, and the steps +0.4004 and -0.4009 V
(integ, in the README's results).

| integ (schematic, with the first cut's op-amp) | step_rise_v | step_fall_v | slew_rise_vus | slew_fall_vus |
|---|---|---|---|---|
| tt | 0.4016 | -0.3999 | 8.03 | 6.87 |
| ss_cold | 0.3991 | -0.4019 | 4.89 | 4.94 |
| ff_hot | 0.4019 | -0.4003 | 19.5 | 9.28 |
| ss_cold at 85 C | 0.3996 | -0.4038 | 5.54 | 5.03 |

**Forward-biased vcm wells.** The first cut used the vcm-well switch wherever a node sat near vcm,
and its wells conducted as soon as a terminal left the 0.7 to 1.1 V window. A closed switch at 0.5 V
passed 466 nA at ff_hot (sw_leak), exponential in vin, and the lin bench read 486 uV of deviation
from a straight line at tt. The bootstrapped switch leaks 0.021 nA at ff_hot (bsw_leak), and lin
now reads 19.6 uV at tt.

**Charge lost at ss, 1.62 V, 85 C.** The integ bench steps Cs1's bottom plate by 1.6 V, which kicks
the summing node and the top plate by up to 1.2 V before the op-amp responds (down to -0.25 V and up
to 1.47 V in that run). The vcm wells of the top-plate and reset switches conducted during the kick,
and the first cut's steps were +0.359 and -0.327 V, with a falling slew of 4.17 V/us. With the
bootstrapped switches and the transmission-gate reset, the same crossing gives +0.3996 and
-0.4038 V and 5.03 V/us.

**Output dip read as step error.** The integ bench takes each step's starting level 5 ns before p2d.
At that moment x1 was still recovering from the charge that the Cs2a switch (Xsxa) puts on it when
it opens at the end of p1d. The vcm-well switch (24 um NMOS and 32 um PMOS) dipped x1 by 29 mV at
ss_cold and 85 C, and a 2 um bootstrapped switch by 7 mV. With a 1 um switch integ still read
+0.4044 V at tt and +0.4079 and -0.3950 V at ff_hot, 4 to 8 mV beyond the steps taken from the held
level before to the settled level after. Xsxa is now of minimum width (0.42 um), which leaves
under 1 mV at the reading point. Its R_on is 4.36 kohm at ss_cold (bsw_ron with the switch at
0.42 um, in a scratch copy), about 1.1 ns with Cs2a.

**Power-down current of 200 nA.** The PMOS that connects the boost capacitor to the gate was first
0.15 um long. Whenever a switch is open it holds vdd between source and drain with zero gate drive,
and at ff_hot it leaked about 100 nA, so pd read 199.7 nA against 16.5 nA for the first cut. It is
now 0.25 um long, and pd reads 10.7 nA at ff_hot.

**Gate overshoot at turn-off.** As the gate discharges, the capacitor's top plate drains through the
same PMOS, and the bottom plate c was pulled below vss for about 0.1 ns. At ss_cold this put 1.67 V
across Mc, 50 mV above vdd (bsw_ron). The longer PMOS drains the top plate more slowly, and the
worst gate-to-channel voltage is now 1.62 V at ss_cold.

**Offset from the top-plate boost.** Xstop2's boost draws its charge from the top plate, which is
part of the summing node's island in phase 2, about 12 fC a cycle. The charge is the same at every
vin, so it only shifted the input offset, which lin read as 7.9 mV at tt (the first cut read
-1.0 mV). mod then read 28, 72 and 97 ones of 128 at tt, a mean error of 3.75 % of full scale. A
4 um2 MIM capacitor (Cx) from p2 to the top plate now returns that charge. p2 rises while the top
plate is already isolated from vcm, and it falls mostly after Xstop2 has opened, when the plate is
cleared by vcm in phase 1. lin now reads -0.52 mV at tt, -0.67 mV at ss_cold and +0.09 mV at
ff_hot, and mod reads 27, 71 and 96 ones at tt, a mean error of 2.19 % of full scale.

**Boost after power-down.** A switch that stays closed through power-down loses its boost, and its
gate leaks down to 1.22 V at ss_cold, 1.46 V at tt and 1.80 V at ff_hot (bsw_leak). The first open
phase after enable recharges the capacitor, so every switch is boosted again from the first full
cycle, well inside the sequencer's reset. The reset of Ci1 uses transmission gates for this reason.
wake reads 9.76 us to data valid at every corner, with the first integrator within 0.21, 0.19
and 4.40 mV of its reset level at tt, ss_cold and ff_hot.

## First integrator linearity

The lin bench runs the first integrator with its real input and reference switches, the 1 kohm
source and the second integrator as its load. Each segment of four cycles clears Ci1, then
integrates once with q = 1 and once with q = 0, at vin of 0.5, 0.7, 0.9, 1.1 and 1.3 V. The charge
of each cycle is read as x1 minus the summing node in the following phase 1, fitted with a straight
line over vin, and the worst deviation is referred to vin (dev_uv, at most 20 uV).

| corner | dev_uv, first cut's op-amp, schematic | dev_uv, redesigned op-amp, extracted | input offset, first cut's op-amp |
|---|---|---|---|
| tt | 19.6 uV | 14.4 uV | -0.52 mV |
| ss_cold | 6.7 uV | 7.8 uV | -0.67 mV |
| ff_hot | 17.4 uV | 29.2 uV | +0.09 mV |

The redesigned op-amp on its schematic reads 13.2 uV at ff_hot, so the extracted netlist's
wiring adds about 16 uV there. A version with its output devices twice as long, which raises
their output resistance, read 20.0 uV on the schematic instead of less. Both point at the op-amp's
slow internal nodes, below, rather than its DC gain.

The bench was checked by hand in a scratch copy at ff_hot. A diode-like leak of 100 nA at 1.3 V on
Cs1's bottom plate, which shifts the sample at 1.3 V by about 150 uV through the source and the
switch, raised dev_uv from about 19 to 68 uV.

**Distortion that grows with temperature.** With the switches mended, the deviation that is left
comes from the op-amp. With the op-amp replaced by an ideal gain of 10^4 in a scratch copy, lin read
0.96 uV at ff_hot, so the switches, capacitors and bench resolve better than 1 uV. A run with vin
stepped from 1.3 V down to 0.5 V gave the same residual at each vin as the upward run, so the
deviation follows vin and not time. Each cycle's charge error referred to vin equals the summing
node's distance from vcm at the end of phase 2. That distance follows x1 through the op-amp's
finite gain, only about 60 dB at ff_hot (0.6 to 1.6 mV at the summing node per volt at x1 over 0.7
to 1.1 V, changing by a factor of two over that range). It also carries a memory of the previous
cycles. At tt the held summing node at x1 = 0.90 V sits 120 uV lower after an integrating cycle
than after a reset cycle, and it drifts by 180 uV over 16 us. The op-amp's slow nodes move with it
(at ff_hot the quasi-floating output gate moved by 1.7 mV between two such holds, and the well of
the common-mode detector's pseudo-resistors drifted by 0.3 mV over 20 us). Both belong to the
op-amp, which needs more gain at ff_hot and faster recovery of those nodes to reach the
architecture's distortion budget of 5 uV.

**Transistor tone limited by the simulator's tolerance.** With the bootstrapped switches and the
redesigned op-amp, `make tone` at reltol=1e-3 read 73.8, 67.7 and 66.3 dB at tt, ss_cold and
ff_hot, with the harmonics up to the fifth near -72 dBc at ff_hot, where the first cut had read
78.1, 81.2 and 66.8 dB. The lin bench read at most 29 uV, so the cause had to lie in what lin does
not exercise. Shorter runs of the whole modulator (1024 decisions, an 8 kHz tone at -3 dBFS,
x1, the summing node and vin saved) gave each cycle's charge step, x1 minus the summing node from
one phase 1 to the next, which was compared with 0.25 (u - v) for the source's value u at the end of
the sampling phase. At reltol=1e-3 the residual was 580, 500 and 810 uV rms referred to vin at tt,
ss_cold and ff_hot, white, with single cycles off by up to 6.5 mV, and the same with an ideal op-amp
in the first integrator. vin itself wandered by about 0.6 mV within a phase (reltol times its
0.65 V). At reltol=1e-4 the residual fell to 32, 38 and 30 uV rms and the harmonics of the
per-cycle error to -104, -104 and -109 dBc at tt, ss_cold and ff_hot, and the integrator's offset
from 3.3 to 0.3 mV at tt. A white 0.6 mV error puts about 38 uV in band, which caps SNDR near 74 dB,
so the tone had measured the simulator. The tone bench now runs at reltol=1e-4 over 4096 decisions,
with a Hann window, and prints the ideal loop's SNDR on the same record beside its own. It then
read 81.67, 76.30 and 81.03 dB at tt, ss_cold and ff_hot, inside the 74.8 to 85.7 dB that the
ideal loop itself spans over 40 draws of millivolt offsets and start states. The mod bench
keeps reltol=1e-3, because it only averages 128 decisions. The lin bench at reltol=1e-6 read the same
29.8 uV at ff_hot as at 1e-5, so its figure is the circuit's.

## Sequencer flow

Figures in this section are from `bash flow/run.sh` and from `signoff sim signoff/cumbra.toml flow
--corner tt` on the routed block, with parasitics extracted by the flow.

**An unconstrained block reads as met.** In a scratch copy whose SDC put the clock on a port that
does not exist (clkx), every stage of the flow still completed. The only signs were a warning that
the port was not found and four that a virtual clock cannot be propagated, and OpenSTA then gives
the routed block a worst slack of about 1e30 ns, which a lower bound of 0 ns takes as met.
flow/report.tcl now stops with an error when a corner's worst slack is beyond 1e6 ns or the block
has other than one clock, so that copy ended with no figure and a non-zero exit.

## Model and its SNDR bench

Figures in this section are from `signoff sim signoff/cumbra.toml sndr --corner CORNER --samples 0`
with the first op-amp extracted. SNDR figures are the model's, and the step, bias and noise
figures are the block simulations that set its parameters.

**Bias current read through its ringing.** The steps deck first read the bias current's
approach from the current in Vib1. The trapezoidal rule left a point-to-point ringing of about
1 % on it 1.5 us after enable, so its last exit from the 2 % band read 3.6 us at tt. The deck now
reads the current through a 2 ns filter (an F source into 1 Mohm and 2 fF), and the exit from the
10 % band reads 366 ns. The current also approaches from above, since the start-up kick drives
about 30 uA into the op-amp's bias diode for a few tens of nanoseconds. The model's bias current
therefore takes the side of its approach from the deck instead of rising from zero.

**A 20-80 % slope is no slew rate for the second integrator.** x2 crossed the 20 % level of its
0.08 V step 0.02 ns after p2d at tt, on the kick that the reference edge puts on it, and reached
80 % at 64 ns, which read as 0.76 V/us. The large-signal part of both integrators is the
recovery from the summing node's kick (x1 first moves 0.55 V the wrong way), not a ramp. Each
edge's slew rate and time constant are now the pair that reproduces the transistors' time to half
the step and to 1 mV, which are the times that decide the error left at the end of phase 2.

**A figure named like an error stopped the bench.** The filter that fails the bench on ngspice's
error lines matched a vector named error_at_band. The vector is renamed, and the filter now takes
only "error" or "fatal" followed by a colon or a space.

**Icarus included a stale parameter file.** Icarus searches the working directory for an include
before the -I folders, so a model_params.svh with ideal values, left in the folder where the
model was compiled by hand, replaced the corner's parameters without a warning. The bench now
compiles and runs the model in its own run folder. Icarus 12.0 and 13.0 then agree on the first
31191 decisions at tt and differ in 196 of the 65536, as rounding moves a chaotic loop, and read
76.43 and 76.44 dB.

**Charge at the second integrator's reset release.** x2 moves 19 mV when its reset switch opens
at tt (x2_release_mv, 17 and 24 mV at ss_cold and ff_hot), and about 5 mV a cycle afterwards
from its switches' charge (steps.sp, tt, the x2 levels at the end of cycles 5 and 7 against the
charge that Cs2a and Cs2b carry). The loop absorbs both as a shift of x1 of about 10 mV. The
model holds the release step and leaves out the charge per cycle.

**Model time read in seconds.** The top and the integrators first had no timescale of their
own, since they came before the testbench in the compile order, so $realtime in the top counted
seconds while the bias formula took nanoseconds. The bias ratio then stayed at 1.75 for the whole
run, which sped up every slew and time constant in the model. Every model file now sets 1 ns,
and the ratio is 1.05 in the first cycle after enable and within 0.03 % of 1 from the second. The SNDR
moved by up to 0.3 dB, within one record's scatter, since the settling was complete either way.

**Noise listing unreadable.** The per-device noise listing came back with ngspice's unbuffered
messages inside its printed lines, so the bench could not read it. The decks now send those
messages to a file of their own, and the bench fails on any line of a listing that it cannot read.

**First phase 2 after the release read as the op-amp's step.** With the chopper's switches held
straight through the reset, the first phase 2 after the release ran unboosted: at tt x1 sat 55 mV off
its reset level and the first 0.1 V step read 46 mV (steps.sp, schematic). The edges are now read in
cycles 7 and 9, after one cycle in each chop state, and the first phase 2 is printed on its own
(step1_first_v, settle1_first_ns) without entering the model.

**Agreement missed at ss_cold by one decision.** agree read 3.125 % FS at ss_cold, because x1 sat
at -148 mV at the first phase 1 after the release and moved 167 mV over the next two cycles, while
the model took its release level from the first. The release level is now read where the second
straight phase 2 starts, and agree read 1.562 % FS.

**Rising step of 288 ns at ss_hot (open, a crossing).** At ss, 1.62 V, 85 C with the passives high
the rising step settles in 287.7 ns against 250 ns (`make crossings`, schematic), where the design
before the chopper read 232 ns. The flatter bias gives its lowest current there, 0.91 uA, since the
poly resistor is high, and the slew rate falls to 8.5 V/us. The three locked corners settle within
227 ns. Not mended yet; a bias unit that tracks the Miller capacitor's corner would be the fix.

**A hand run picked up a stale include.** Icarus searches the working folder for an include ahead
of its -I path, so hand runs of the model compiled in one folder read that folder's parameters.
The bench compiles in the run folder that holds the include.

**SNDR short of 80 dB on the op-amp's noise (open).** Before the chopper the model read 76.44,
77.43 and 75.49 dB at tt, ss_cold and ff_hot. With every noise source off it read 81.81, 81.89 and
82.89 dB, so the capacitors, finite gain (79 to 81 dB), settling and offsets cost nothing that
shows, and the first op-amp's 20.7 to 25.9 uV of in-band and sampled noise was the cause. With the
tt parameters and only that noise changed by hand, the model read 81.67, 80.61, 79.82 and 78.82 dB
for 0, 5, 8 and 13 uV. With the op-amp chopped, Cs1 = 3 pF and Ci1 = 12 pF, the model reads 79.50,
79.41 and 79.00 dB on 2^18 decisions (sndr bench, extracted op-amp, the full run of
signoff/cumbra.toml), against 81.51 to 82.66 dB for the ideal loop on the same record and 82.09,
81.15 and 82.44 dB with every noise source off. The op-amp's 10.6 to 14.4 uV is now almost all the
thermal noise sampled at the end of phase 2 (10.2 to 14.0 uV), which the op-amp operating-point
document shows this input stage cannot bring to 8 uV within 12 uA while it settles at ss_cold.
