Design review
=============

The plan was reviewed before any circuit was built, and the findings R1 to R11 below come from that
review. I4-1 is a case from a second reading of the plan. Each row gives the failing case, its
severity, the fix that is in the circuit or the bench, and the run that covers it with its result.
The figures in this first table are from schematic simulations of the first cut in ngspice, run
with ``signoff sim signoff/cumbra.toml BENCH --corner CORNER`` or within ``signoff run`` (the rows
marked with a locked row name). Where the revision changed the answer, the state names the row of
the second table that takes over. Nothing here eases a limit of the specification.

The states are *met* (the run holds the budget at the corners named), *pending* (listed in
signoff/pending with its reason) and *later* (the part that covers it is not built yet).

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 22 30 8

   * - id
     - failing case
     - severity
     - fix
     - run and result
     - state
   * - R1
     - Switches at the 0.9 V common mode do not conduct at ss_cold (1.62 V, -40 C), where a
       transmission gate measured 1.5 Mohm.
     - fails rows
     - The ``sw`` cell is an NMOS 24/0.15 in an isolated p-well and a PMOS 32/0.15 in an n-well,
       both tied to vcm. Transmission gates (``tgate``, ``refsw``) are used only near the rails.
     - sw_ron at ss_cold: 1.56 kohm at 0.9 V and at most 2.27 kohm from 0.6 to 1.2 V (top-plate
       budget 3 kohm). tgate_ron at ss_cold: 0.51 kohm at 0.5 V, 1.15 kohm at 1.3 V. refsw at
       ss_cold: 0.75 kohm to vrefp, 0.51 kohm to vrefn.
     - met
   * - R1a
     - The wells tied to vcm are forward-biased by 0.4 V where a switch terminal sits at 0.5 or
       1.3 V (the input switch and Cs2b's plate switch).
     - budget
     - None in this cut. The input and DAC-plate switches are to become bootstrapped NMOS switches,
       which leave vcm unused.
     - sw_leak at ff_hot: 466 nA from vcm through a closed switch at 0.5 V, 238 nA at 1.3 V;
       7.3 nA at tt. The currents flow between driven nodes while converting, and pd (below)
       shows that power-down stays within its limit with the input at +0.5 FS.
     - fixed in the revision, see C4
   * - R2
     - Op-amp quiescent current passes 12 uA at ff_hot, because the beta multiplier gives 1.35
       times its tt current there.
     - fails rows
     - Iq budgeted at ff_hot, about 8.5 uA at tt, every op-amp current mirrored from the bias.
     - bias_corners: 1.00, 0.74 and 1.32 uA at tt, ss_cold and ff_hot. Row iq: 7.47, 5.15 and
       10.34 uA. Row iq_mismatch (10 samples at tt): 6.72 to 8.71 uA.
     - met
   * - R3
     - The FVF leaves its window across corners, and a PMOS pair does not fit under 1.62 V.
     - fails rows
     - NMOS pair, NMOS follower and shunt, the shunt at 0.1 to 0.15 V of overdrive.
     - opamp_dc, V_DS - V_DSsat of the shunt at ss_cold: 180 mV at rest, 284 mV with +0.3 V kick,
       -33 mV with -0.3 V kick (27 uA of class AB current). Follower at ff_hot: 208 mV at rest, at
       least 216 mV with either kick.
     - met at rest; the shunt enters triode by 33 mV at the peak of the largest kick
   * - R4
     - The settling step was planned with vin at 1.7 V, above the supply.
     - bench impossible
     - The integ bench drives Cs1's bottom plate between 0 and 1.6 V through a transmission gate
       in phase 1 and refsw in phase 2, so the output steps between 0.7 and 1.1 V.
     - integ: steps of +0.400 and -0.400 V at every corner.
     - met
   * - R5
     - One edge stays class A when the common-mode detector is slow, since only inn moves in an
       integrator.
     - fails rows
     - The detector is two 0.15 pF MIM capacitors from inp and inn to the follower's gate, with
       PMOS pseudo-resistors for its DC level, so it moves at once on both edges.
     - opamp_slew (op-amp alone, only inn stepping): 9.4 and 7.7 V/us at tt, 5.2 and 5.1 at
       ss_cold, 18.7 and 12.2 at ff_hot (rise and fall), short of the bench's own 10 V/us.
       Rows slew_rise and slew_fall: 12.6 and 6.4 V/us at tt, 5.5 and 4.78 at ss_cold.
     - met in the revision, see C2
   * - R6
     - The noise budget missed the op-amp's sampled thermal noise and was written at 27 C.
     - fails rows
     - Cs1 = 1.5 pF, Ci1 = 6 pF, Cc = 1 pF.
     - opamp_noise at tt: 17.7 uV in band from 20 Hz to 4 kHz (budget 4 uV), sampled term
       13.3 uV against 7.2 uV from 4kT beta (1 + alpha)/(3 Cc OSR); 18.6 and 15.9 uV at ff_hot.
       The in-band noise is most likely flicker of the pair and loads, which needs more area.
     - pending in the revision, see C1
   * - R7
     - The settling budget had no margin and left out the pair's input capacitance.
     - fails rows
     - beta from the real input capacitance (0.79 with the pair's 0.19 pF), phase margin aimed at
       65 to 70 degrees.
     - Row pm1: 70.8, 74.0 and 68.4 degrees at tt, ss_cold and ff_hot; pm2 at least 99.1.
       opamp_fvf, a 1 uA step into the common source: the follower's loop settles to 0.1 mV in
       32.6, 44.6 and 26.1 ns with 9.0, 5.8 and 10.1 % overshoot.
       Rows settle_rise and settle_fall: 176 and 193 ns at tt, 184 and 267 ns at ss_cold, where
       beta times GBW is 3.1 MHz (opamp_loop).
     - met in the revision, see C2
   * - R8
     - The comparator's SR latch has no defined state in power-down or reset.
     - fails rows
     - rst_cmp resets the latch to q = 0 and holds the StrongARM's clock off inside the cell.
     - comparator: 0.09 nA in reset at tt, 0.31 nA at ff_hot, powered up with rst high. Row
       pd_current: 2.4, 1.1 and 16.4 nA at tt, ss_cold and ff_hot.
     - met
   * - R9
     - The first decision after reset is a tie, and dout's first valid bit was stale.
     - fails rows
     - rst_int falls with dv, rst_cmp one cycle later, so the first bit fed back is a known 0.
     - mod counts the 128 bits from that bit on, and dout's 128 bits after dv give the same count
       (26 of 128 at -0.6 FS, tt). Row function: 1.56, 0.63 and 1.56 % FS at tt, ss_cold and ff_hot.
     - met; the logic bench (logic/sequencer_tb.sv) checks the same order around the model, 0
       failures, and catches the planted early release of rst_cmp
   * - R10
     - The sequencer had no power-on reset, so a supply ramp with en high leaves it unknown.
     - unsafe state
     - rst_n clears the sequencer as en low does.
     - Verilator starts every flop at zero, so the whole-circuit decks cannot show it. The Icarus
       reset test (logic/sequencer_reset_tb.sv, row logic_reset) leaves every flop unknown and
       applies rst_n with en and q unknown: 0 unknown outputs after it.
     - met
   * - R11
     - Whole-circuit runs dominate CI.
     - CI time
     - The whole-circuit decks run with KLU and xtrtol = 7 (mod and pd also at reltol = 1e-3),
       mod stops 0.8 us after its last bit, and the planted fault is aimed at the startup bench, a
       2 s run.
     - One clock cycle of one modulator costs about 0.6 s of ngspice (wake at tt, 16 us with two
       modulators in 18.7 s). In the last CI run on 8 cores, on a clean clone, mod took 254 to
       258 s a corner, wake 54 to 57 s, integ 44 to 45 s, and the whole of .ci/run 369 s. An earlier run,
       with mod 10 us longer, took 307 to 317 s a corner.
     - met for the first cut; with the extracted op-amp and the bootstrapped switches mod takes
       8 to 10 minutes a corner, over the 5 minutes a bench and corner may take, and so does the
       agree bench. The whole of .ci/run took 1217 and 1415 s in two runs on an idle machine of 8 cores with the model's
       benches in it (README, "Run times")
   * - I4-1
     - Power-down current drawn from vcm through the switch wells, and from the references and
       the input, is not metered, and a resting phase 2 or a grounded op-amp output would draw it.
     - fails rows
     - The clock generator rests in phase 1 when en is low, the op-amp outputs go to high
       impedance in power-down, and ipd_na sums the mean currents from the supply, vcm, vrefp,
       vrefn and vin.
     - Row pd_current at ff_hot: 16.4 nA in all, of which 9.9 nA from the supply, 4.4 nA from vcm
       and 2.1 nA from vin (at +0.5 FS).
     - met

Review of the first cut
-----------------------

The first cut was reviewed with its measured figures, and the findings C1 to C10 below come from
that review. V1 to V3 are the findings of the review of the revised plan. The revision's figures are
from ngspice on the extracted first op-amp (C-only extraction of layout/opamp.py) with every other
block on its schematic, run with ``signoff sim signoff/cumbra.toml BENCH --corner CORNER`` or within
``signoff run`` where a locked or own row is named. The crossings are runs of ``make crossings``.

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 22 30 8

   * - id
     - failing case
     - severity
     - fix
     - run and result
     - state
   * - C1
     - The first op-amp adds about 22 uV of input-referred noise (in band and sampled), against the
       8 uV share that leaves the sndr row about 0.8 dB.
     - fails rows (sndr)
     - The operating point was worked out first (doc/opamp-operating-point.md). Within the 12 uA
       row no point of this input stage closes 8 uV: the pair would need 152 uS at ss_cold, about
       22 uA at ff_hot. Larger pair and loads were tried and raised the sampled term through the
       follower's noise on the common source (design notes, "Op-amp noise and settling"). The
       chosen point keeps the stage and trades noise for settling: Cc 0.73 pF, nulling resistor
       33 kohm.
     - opamp_noise, row opamp_noise_total: 23.2, 20.7 and 25.9 uV at tt, ss_cold and ff_hot
       (in band 17.7, 16.8, 18.5 uV; sampled 15.0, 12.1, 18.0 uV).
     - taken over by T2
   * - C2
     - settle_fall failed at ss_cold on a slow tail, and slew_fall read 4.78 V/us there.
     - fails rows
     - The tail was linear recovery at a loop bandwidth of 3.1 MHz, not the quasi-floating gate
       (chains of three and seven devices gave 252 and 282 ns). A smaller Cc raises beta times
       GBW, and the nulling resistor holds the margin with the layout's wiring.
     - Rows settle_rise and settle_fall: 183 and 145 ns at tt, 243 and 185 ns at ss_cold, 137
       and 101 ns at ff_hot. Rows slew_rise and slew_fall: at least 20.6 V/us at every corner.
       The 20 to 80 % slope now starts after the output's quick recovery from the summing node's
       kick, which the larger nulling resistor passes, so it reads far above the op-amp's own
       large-signal slew (opamp_slew); the settling rows are the ones that bind.
     - met, with 7 ns of margin on settle_rise at ss_cold
   * - C3
     - At ss, 1.62 V, 85 C a step lost 10 to 18 % of its charge.
     - fails rows
     - The charge went into the vcm wells of the top-plate switches, which the summing node's
       kick of up to 1.2 V forward-biased. The top-plate and plate switches are now bootstrapped
       NMOS switches with their bodies at vss (cells/bsw.spice), and Ci1's reset is six
       transmission gates.
     - Rows step_rise_ss_hot, step_fall_ss_hot and slew_fall_ss_hot: +0.3992 and -0.4036 V,
       111 V/us.
     - met
   * - C4
     - The input switch and Cs2b's plate switch kept their wells at vcm, and passed 466 nA at
       ff_hot through a closed switch at 0.5 V.
     - distortion
     - Bootstrapped NMOS switches with their bodies at vss for every switch whose terminal leaves
       0.7 to 1.1 V (Xsin, Xstop1, Xstop2, Xsxa, Xsva, Xsvb).
     - bsw_ron: at most 0.487, 0.562 and 0.449 kohm over 0.5 to 1.3 V at tt, ss_cold and ff_hot,
       no device above vdd across its oxide. bsw_leak: at most 0.021 nA.
     - met
   * - C5
     - iq_mismatch at tt spread 17 %, which crosses 12 uA at ff_hot.
     - fails rows
     - The output branch takes 2.75 uA instead of 3 uA.
     - Row iq: 7.09, 4.85 and 9.83 uA at tt, ss_cold and ff_hot. Row iq_mismatch_ff_hot:
       9.16 to 10.97 uA over ten samples.
     - met
   * - C6
     - Nothing measured the loops in phase 1, where the first integrator holds and the second
       drives the comparator.
     - unmeasured
     - pm.sp opens both loops on the real networks in phase 2 and then in phase 1. The networks
       and their phase levels are fed from vdd + vcm, so that the bootstrapped switches' gates
       sit where the boost holds them.
     - Rows pm1 and pm2: 73.0 and 99.0 deg at tt, 75.1 and 98.9 at ss_cold, 70.8 and 99.3 at
       ff_hot. Rows pm1_hold and pm2_hold: 94.1 and 112.2, 95.7 and 111.0, 91.2 and 113.3 deg.
     - met
   * - C7
     - The comparator decided 1.0 ns before p2d at ff_hot, with no figure under mismatch.
     - timing
     - The decision window's resistor is 100 kohm. cmp_margin finds each trip point by bisection
       and times a decision 1 mV past it, at reltol = 1e-5.
     - Row cmp_margin, 10 samples: 3.21 to 3.65 ns at tt, 4.69 to 5.57 ns at ss_cold, 2.18 to
       2.49 ns at ff_hot. The offset spreads from -68 to +34 mV (sigma 32 mV) at every corner.
     - met
   * - C8
     - The transistor tone showed H2 at -68.5 dBc at ff_hot, growing with temperature, and no
       row could see it.
     - distortion
     - The main mechanism was the vcm wells of C3 and C4, whose current is exponential in the
       node voltage. The lin bench and its own row measure the charge per cycle over vin of 0.5
       to 1.3 V. The tone's remaining distortion was the simulator's: at reltol = 1e-3 the
       sampled vin wanders by about 0.6 mV, and the tone bench now runs at 1e-4.
     - Row linearity: 14.4, 7.8 and 29.2 uV at tt, ss_cold and ff_hot (486 uV at tt with the
       first cut's switches). With an ideal op-amp the bench reads 0.96 uV at ff_hot, so the rest
       is the op-amp's. In the running loop at reltol = 1e-4 the first integrator's per-cycle
       error has its harmonics at -104 to -109 dBc (design notes, tone entry), and make tone
       reads 81.67, 76.30 and 81.03 dB on 4096 points, inside the ideal loop's own
       range of 74.8 to 85.7 dB.
     - taken over by W4
   * - C9
     - wake's int1_dev_mv of 0.29 was refused as lacking a unit prefix.
     - bench
     - as_printed lists int1_dev_mv and int2_dev_mv.
     - Rows wake_int1 and wake_int2: 0.10, 0.23 and 3.37 mV for the first integrator and 0.23, 0.18
       and 3.13 mV for the second at tt, ss_cold and ff_hot.
     - met
   * - C10
     - pm.sp wrote the integrators' networks out again.
     - upkeep
     - circuits/integrator.spice splits each integrator into its network and its op-amp, and pm.sp
       instantiates the same networks.
     - pm as in C6.
     - met
   * - V1
     - Cs2a's input switch keeps its vcm well while x1 swings 0.6 to 1.2 V.
     - fails a row (claimed)
     - Xsxa is now a bootstrapped switch of minimum width, since x1 leaves the 0.7 to 1.1 V
       window. Its charge at turn-off dipped x1 by enough to move the integ steps at 2 um.
     - Rows step_rise and step_fall: +0.4020 and -0.3990 V at tt, +0.4004 and -0.4009 at
       ss_cold, +0.4010 and -0.3999 at ff_hot.
     - met
   * - V2
     - The 8 uV op-amp share closes only near the weak-inversion limit.
     - budget
     - Worked out before the redesign (doc/opamp-operating-point.md). It does not close with
       10 % margin within the 12 uA row, and this was recorded before the op-amp was drawn.
     - As C1.
     - taken over by T2 and W1
   * - V3
     - SNDR estimates from 8192 points scatter by about +-0.8 dB.
     - budget
     - The sndr row comes from the model on 65536 points. The transistor tone (make tone) has
       4096 points and prints the ideal loop's SNDR on the same record beside its own.
     - Model, sndr bench: 76.44, 77.43 and 75.49 dB at tt, ss_cold and ff_hot, set by the
       op-amp's noise of C1; 81.8 to 82.9 dB with the noise off. The numpy SNDR module's tests
       (make unit) pass.
     - taken over by T1

Review after the corners, the layout and the model
--------------------------------------------------

The landed design was reviewed again with its measured figures (T1 to T5), and the revision that
answers them was reviewed once more (W1 to W5). N1 and N2 were found later in the shipped netlists
and documents. The revision's figures below are from ngspice on the extracted first op-amp (C-only
extraction of layout/opamp.py, now with its chopper) with every other block on its schematic, and
from the model, run within ``signoff run signoff/cumbra.toml`` (the run that ``.ci/run`` made on a
clean clone of this version) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 22 30 8

   * - id
     - failing case
     - severity
     - fix
     - run and result
     - state
   * - T1
     - The loop's own floor takes 14 to 16 uV of the 20 uV at -3 dBFS, so kT/C and the first
       op-amp together must stay under about 9.5 uV in band.
     - fails a row (sndr)
     - Cs1 = 3 pF and Ci1 = 12 pF (two and eight 1.5 pF units), so kT/C is 5.1 uV at 85 C and the
       op-amp's share is 8 uV (own row opamp_noise_total). sndr is judged on 2^18 decisions, and
       the bench prints the ideal loop's range over 40 fixed-seed draws on the same record.
     - kT/C of Cs1 4.64, 3.86 and 5.40 uV at tt, ss_cold and ff_hot (sndr). Row sndr: 79.50,
       79.41 and 79.00 dB on 2^18 decisions, beside the ideal loop's 81.51 to 82.66 dB over 40
       draws; with every noise source off 82.09, 81.15 and 82.44 dB.
     - pending (sndr, opamp_noise_total)
   * - T2
     - Resizing cannot close the first op-amp's noise: flicker needs chopping, and the sampled
       term needs gm1 per unit of settling speed.
     - fails a row
     - The first op-amp is chopped at f_s/2 (input chopper, load chopper inside the op-amp, chop
       clock cleared by the reset). Its bias is flatter, and more of its current is in the pair.
       The chop bench puts 20 mV behind the input chopper and compares the first integrator's
       drift over six cycles with the chop clock running and held (own row chop_rejection).
     - Row chop_rejection: 52.2, 63.2 and 48.1 dB (the held copy drifts 31.9, 32.1 and 30.7 mV
       over six cycles, the chopped one 78, 22 and 121 uV). Row opamp_noise_total (the sndr
       bench's chopped estimate): 12.49, 10.57 and 14.38 uV, of which flicker 2.05, 1.94 and
       2.28 uV and the sampled term 12.09, 10.19 and 13.96 uV.
     - rejection met; noise pending after three recorded operating points
   * - T3
     - Settling at ss_cold is set by the load mirror's large-signal recovery.
     - budget
     - The loads are short (2/0.5), with a mirror pole far out, since chopping takes their flicker
       out of the band. The rising step at ss_cold then rang at the loop's crossover, which a
       nulling resistor near 28 kohm damps.
     - Rows settle_rise and settle_fall: 190 and 181 ns at tt, 132 and 227 ns at ss_cold, 170 and
       130 ns at ff_hot. In the model's steps deck the rising 0.2 V step at ss_cold still
       overshoots by about 40 mV and reaches 1 mV in 370 ns (README, Model figures).
     - met
   * - T4
     - The integ bench's kick drives the first op-amp's output 0.4 V beyond both rails.
     - robustness
     - integ prints the output's and the summing node's extremes. The kick turned on the reset
       gates held at a rail and took charge off the summing node, so the reset across Ci1 is now
       a T whose middle node sits on vcm while it is open.
     - integ at ss_cold: x1 from -0.447 to 2.182 V, the summing node from -0.260 to 2.035 V (every
       corner in the README). Rows step_rise_ss_hot, step_fall_ss_hot and slew_fall_ss_hot:
       +0.3981 and -0.4000 V and 61 V/us. The tone deck prints the same extremes in the running
       loop, but its runs of this version (4096 and, in scratch copies, 1024 decisions) were
       stopped unfinished (README, Transistor tone).
     - met on integ; the running loop's extremes not measured
   * - T5
     - A signoff run folder is committed.
     - robustness
     - It is removed, and build/ is ignored.
     - git ls-files build lists nothing.
     - met
   * - W1
     - The op-amp's noise was worked at tt, but Cc is set at ss_cold and the noise binds at ff_hot.
     - fails a row
     - Cs1 = 3 pF, which leaves the op-amp 8 uV rather than 6 uV, and the operating point is worked
       at ff_hot and ss_cold (doc/opamp-operating-point.md).
     - As T2. The sampled term at ff_hot (13.96 uV) would need about 8 uA in each pair device at
       the settling speed that ss_cold asks, against 10.6 uA for the whole op-amp.
     - pending (opamp_noise_total)
   * - W2
     - The 12 uA row cannot carry twice the pair's current with the beta multiplier's spread.
     - budget
     - ib1 is one PTAT unit and one unit of a VGS across poly, 1.01 uA at tt with a spread of 1.23
       from ss_cold to ff_hot (1.78 before). The pair takes 2.1 uA a device at tt.
     - bias_corners: ib1 1.007, 0.926 and 1.136 uA at tt, ss_cold and ff_hot (schematic). Row iq:
       8.97, 7.79 and 10.61 uA; row iq_mismatch_ff_hot: 9.56 to 11.46 uA over ten samples.
     - met
   * - W3
     - f_s cannot fall, because the falling step is set by it.
     - fails a row
     - f_s was kept. The Miller capacitor and nulling resistor were swept against settling at
       ss_cold and the op-amp's own margin at ff_hot.
     - Rows settle_rise and settle_fall as T3; row pm1: 72.7, 77.8 and 68.4 degrees; the op-amp
       alone (signoff/opamp.toml): 68.8, 73.0 and 64.2 degrees, extracted.
     - met
   * - W4
     - The input chopper carries a pair gate between the summing node's island and vcm at each
       swap, a switched-capacitor leak.
     - fails a row
     - lin runs with the chopper in place. With the swap on the rise of p1, the second
       integrator's Cs2a met x1 on the same edge, the summing node moved with the output, and lin
       read a bowl of 178 uV at tt. The swap now comes as p2 falls, with the summing node at
       rest, and the chop clock holds its reset until p1 is high so that the release cannot race
       that edge.
     - Row linearity: 11.1, 3.8 and 37.8 uV at tt, ss_cold and ff_hot. A scratch copy with the
       chopper frozen read 13.5 uV at tt. The rest at ff_hot lies in the q = 1 cycle, as before
       the chopper (29.2 uV).
     - pending (linearity at ff_hot)
   * - W5
     - A 2^18 record keeps most of the scatter (claimed).
     - budget
     - Refuted before the revision by a run; kept: 2^18 decisions with the ideal loop's range on
       the same record printed beside the figure.
     - sndr prints sndr_ideal_low_db, sndr_ideal_p10_db, sndr_ideal_mean_db and
       sndr_ideal_high_db beside sndr_db.
     - met
   * - N1
     - The analog top held an ideal 0 V source in the first op-amp's bias line.
     - robustness
     - Removed. wake reads the bias block's ib1 drain currents.
     - tests/test_netlists.py passes. wake at tt (signoff sim, extracted op-amp): bias error
       0.0001 %.
     - met
   * - N2
     - The quiescent, reference and settling figures left out their conditions: the ib input's
       current, the 50 ohm reference source, one step in one chop state.
     - documents
     - The README and the datasheet state each condition.
     - No run. The figures are unchanged.
     - met

Block benches
-------------

These benches have no locked row. Each was run once at the three corners with
``signoff sim signoff/cumbra.toml BENCH --corner CORNER``, on the first cut's schematic. The
redesigned op-amp's figures, on its extracted netlist, are in doc/opamp-operating-point.md, the
bootstrapped switch's in doc/design-notes.md, and the clock generator's with its 100 kohm decision
window in the README's crossings table and the design notes.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - tt
     - ss_cold
     - ff_hot
   * - bias_corners
     - bias current into an op-amp diode (uA)
     - 1.00
     - 0.74
     - 1.32
   * - bias_wake
     - time to within 2 % after an en edge (us)
     - 0.55
     - 0.62
     - 0.50
   * - opamp_dc
     - quiescent current (uA)
     - 8.75
     - 6.10
     - 11.98
   * - opamp_loop
     - DC gain (dB), loop crossover in the first integrator (MHz), phase margin (deg)
     - 81.4, 4.19, 67.5
     - 79.7, 3.12, 69.4
     - 81.6, 5.54, 65.8
   * - opamp_slew
     - settling to 1 mV of a 0.4 V step, rising and falling (ns)
     - 207, 200
     - 184, 273
     - 172, 148
   * - opamp_noise
     - sampled thermal term referred to vin (uV)
     - 13.3
     - 10.7
     - 15.9
   * - clkgen
     - p1 to p2 gap, p2 to p1 gap (ns)
     - 9.01, 4.63
     - 14.01, 6.81
     - 6.57, 3.50
   * - clkgen
     - p1d and p2d delay after p1 and p2 (ns)
     - 3.13, 3.19
     - 4.60, 4.69
     - 2.33, 2.38
   * - clkgen
     - pc rise to p2d rise (ns), active current (uA), power-down current (nA)
     - 5.55, 2.02, 0.05
     - 8.88, 1.77, 0.15
     - 4.00, 2.31, 1.09
   * - comparator
     - decision time at 1 mV (ns), kickback (mV)
     - 3.79, 0.81
     - 6.39, 0.58
     - 3.00, 1.04
   * - refsw
     - on-resistance to vrefp and vrefn (kohm)
     - 0.55, 0.32
     - 0.75, 0.51
     - 0.44, 0.26
   * - sw_ron
     - worst on-resistance from 0.6 to 1.2 V (kohm)
     - 0.21
     - 2.27
     - 0.11

The clock generator draws 2.0 uA at tt,
against the 1.5 uA budgeted, which is the charge of about 1.1 pF of switch gates every cycle. The
comparator decides a 1 mV input 1.0 ns before p2d rises at ff_hot and 1.8 ns before at tt, which
is the thinnest timing margin of the loop.
