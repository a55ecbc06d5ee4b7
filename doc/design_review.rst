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
     - met; the logic bench that checks it on the model is later
   * - R10
     - The sequencer had no power-on reset, so a supply ramp with en high leaves it unknown.
     - unsafe state
     - rst_n clears the sequencer as en low does.
     - Verilator starts every flop at zero, so the whole-circuit decks cannot show it. The Icarus
       reset test from X (row logic_reset) is not built yet.
     - later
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
     - met in the last run, with little margin under the 5 minutes a bench and corner may take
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

Block benches
-------------

These benches have no locked row. Each was run once at the three corners with
``signoff sim signoff/cumbra.toml BENCH --corner CORNER``, on the schematic.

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
