# Cumbra

Cumbra is a second-order, single-bit, switched-capacitor delta-sigma modulator for the microphone
channel of a voice codec on SKY130. It is clocked at 1.024 MHz, which gives an oversampling ratio
of 128 over a 4 kHz band, and it targets 80 dB SNDR in that band. The analog part draws 30.1 uA
(mod bench at tt, with the first op-amp extracted from its layout), is power-gated between voice
frames and raises data-valid within ten clock cycles of enable.

Both integrator op-amps are two-stage amplifiers with a class AB input stage, after "A new class
AB differential input stage for implementation of low-voltage high slew rate op-amps and linear
transconductors" (sections 2 and 3). A flipped voltage follower holds the common source of the NMOS
input pair, and a capacitive CMOS common-mode detector drives the follower's gate, so the slew rate
is not tied to the quiescent current. The second stage is a Miller-compensated push-pull with a
quasi-floating NMOS gate.

The first op-amp is chopped at half the clock rate. An input chopper (chopper) swaps vcm and the
summing node between the op-amp's inputs, and a load chopper inside the op-amp swaps which mirror
device is the diode and which side drives the second stage, so the signal keeps its sign while the
offset and flicker of the input pair and its loads move to 512 kHz, out of the band. The swap is
made as each phase 1 begins, while Cs1's top plate sits on vcm. The chop clock (chopgen) is a
divider cleared by the integrators' reset, so the first phase 2 after the release always runs
straight, as the model assumes. The first op-amp takes its bias from a current that spreads 1.23
times from ss_cold to ff_hot (one PTAT unit and one unit of a VGS across poly), close to what its
weak-inversion pair and the MIM capacitors need, instead of the beta multiplier's 1.78.

Every block is hand-written SPICE on the sky130 devices nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po. The first integrator's op-amp is drawn (layout/opamp.py, a KLayout script), and every
bench simulates its extracted netlist. The second integrator has a smaller op-amp of its own
(opamp2). The wake-up sequencer is SystemVerilog, co-simulated with the transistors in ngspice
through d_cosim and Verilator.

## Block diagram

```
          vrefp vrefn                                     vrefp vrefn
           [refsw] <- q, p2d                               [refsw] <- q, p2d
              |                                               |
 vin -[bsw p1d]-+-||Cs1-[bsw]-+-[chopper]=[opamp]- x1 -[bsw p1d]-+-||Cs2a-+-[opamp2]- x2 -[comparator]- q
                |    vcm      |   vcm  c0 c1  |                  |  vcm   |  ||Ci2 |
                              +-----||Ci1-----+                           reset sw
                               reset tgates      [chopgen] <- p1 p2 rst
 [bias] beta multiplier and VGS unit, start-up -> ib1 ib2      clk -[clkgen]-> p1 p1d p2 p2d pc
 [sequencer] rst_n en clk q -> rst_int rst_cmp dv dout
```

Every switch whose terminal leaves the 0.7 to 1.1 V window is a bootstrapped NMOS with its body
at vss (bsw): the input switch, both top-plate switches of Cs1, the four switches of the input
chopper, and the plate switches of Cs2a and Cs2b. Its gate rides one supply above the signal while
it is closed, so no junction is forward-biased anywhere in the 0.5 to 1.3 V input range. The
switches on the second integrator's summing node, which moves by about 0.1 V, are NMOS and PMOS in
wells tied to vcm (sw).

The loop is the Boser-Wooley structure with both states halved, so that at -3 dBFS the first
integrator swings +-0.30 V and the second +-0.27 V around the 0.9 V common mode. With every voltage
taken from vcm and v = +-0.4 V set by q,

    x1[n+1] = x1[n] + a1 (u[n] - v[n])
    x2[n+1] = x2[n] + a2 x1[n] - b2 v[n]

with a1 = Cs1/Ci1 = 0.25, a2 = Cs2a/Ci2 = 0.5 and b2 = Cs2b/Ci2 = 0.25. The capacitors are
Cs1 = 3 pF (two 1.5 pF units), Ci1 = 12 pF (eight units), Cs2a = 0.25 pF, Cs2b = 0.125 pF and
Ci2 = 0.5 pF, with the MIM top plate on the summing node. Cs1 of 3 pF keeps its kT/C noise at
5.1 uV in band at 85 C, which leaves the first op-amp 8 uV of the 9.5 uV that the loop's own floor
allows for all thermal noise. Full scale is 0.4 V peak, set by the references of 0.5 and 1.3 V.

## Ports

The analog top is `cumbra` in circuits/cumbra.spice.

| port | direction | function |
|---|---|---|
| vin | in | input, 0.5 to 1.3 V |
| vrefp, vrefn | in | references, 1.3 V and 0.5 V |
| vcm | in | common mode, 0.9 V |
| clk | in | 1.024 MHz master clock, running also in power-down |
| en | in | enable, high to convert; low powers the analog down |
| rst_int | in | from the sequencer, holds both integrators in reset |
| rst_cmp | in | from the sequencer, holds the comparator latch at q = 0 |
| q | out | comparator decision, 1 when x2 is above vcm (selects vrefp) |
| vdd, vss | supply | 1.62 to 1.98 V |

The sequencer (rtl/sequencer.sv) takes rst_n, en, clk and q and gives rst_int, rst_cmp, dv and
dout. en passes two synchronizing flops, and after eight more cycles rst_int falls and dv rises on
the same edge. rst_cmp falls one cycle later, so the first bit fed back is a known 0 (v = -0.4 V)
and the first valid bit of dout is that bit. dout is q retimed on the rising edge of clk.

## Results

The figures below are from ngspice with the first op-amp extracted from its layout (C-only, by
Magic through signoff) and every other block on its schematic. The corners are the
specification's: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high)
and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The rows with a limit come from
`signoff run signoff/cumbra.toml` on a clean clone, the same run that `make test` makes, and each
names its bench in benches/.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| bitstream mean error, 128 bits at -0.6, +0.1, +0.5 FS | at most 3 % FS | 2.19 | 2.19 | 2.19 | mod |
| active supply current | at most 60 uA at tt | 30.1 | | | mod |
| enable to data-valid | at most 10 us | 9.76 | 9.76 | 9.76 | wake |
| bias current error at data-valid | at most 2 % | < 0.01 | < 0.01 | < 0.01 | wake |
| first-integrator output from its reset level at data-valid | at most 10 mV | 0.10 | 0.23 | 3.37 | wake |
| second-integrator output from its reset level at data-valid | at most 10 mV | 0.23 | 0.18 | 3.13 | wake |
| power-down current, supply, vcm, references and input | at most 200 nA | 1.7 | 1.1 | 11.1 | pd |
| bias current after a slow ramp over that after an en edge | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | startup |
| first-integrator slew, rising | at least 5 V/us | 41.6 | 20.6 | 56.7 | integ |
| first-integrator slew, falling | at least 5 V/us | 232 | 38.9 | 278 | integ |
| settling to 1 mV of a 0.4 V step, rising | at most 250 ns | 183 | 243 | 137 | integ |
| settling to 1 mV of a 0.4 V step, falling | at most 250 ns | 145 | 185 | 101 | integ |
| first-integrator step, rising (own row) | 0.396 to 0.404 V | 0.4020 | 0.4004 | 0.4010 | integ |
| first-integrator step, falling (own row) | -0.404 to -0.396 V | -0.3990 | -0.4009 | -0.3999 | integ |
| op-amp quiescent current | at most 12 uA | 7.09 | 4.85 | 9.83 | integ |
| phase margin, first integrator, phase 2 | at least 60 deg | 73.0 | 75.1 | 70.8 | pm |
| phase margin, second integrator, phase 2 | at least 60 deg | 99.0 | 98.9 | 99.3 | pm |
| phase margin, first integrator, phase 1 (own row) | at least 60 deg | 94.1 | 95.7 | 91.2 | pm |
| phase margin, second integrator, phase 1 (own row) | at least 60 deg | 112.2 | 111.0 | 113.3 | pm |
| first-op-amp noise, in band and sampled, input-referred (own row) | at most 8 uV | **23.2** | **20.7** | **25.9** | opamp_noise |
| first-integrator charge against vin, worst deviation from a line (own row) | at most 20 uV | 14.4 | 7.8 | **29.2** | lin |

At ss, 1.62 V, 85 C (`--corner ss_cold --at temp=85`, own rows) the steps are +0.3992 and
-0.4036 V and the falling slew is 111 V/us. The integ bench's slew figures start after the
output's quick recovery from the summing node's kick, so the settling rows are the ones that bind
there. The bold figures miss and stand in signoff/pending with their reasons. The op-amp noise
does not close within the 12 uA quiescent row with this input stage, as worked out in
doc/opamp-operating-point.md, and it is the figure that the model's SNDR will rest on. The
linearity residual at ff_hot is the op-amp's: with an ideal op-amp the same bench reads 0.96 uV.
The SNDR comes from the model and misses at every corner on that noise (see Model below). The
model agrees with the transistors within one decision in 128 (agree bench, below). The wake-up
stretch row of 5 us is printed as unmet, since eight wake cycles give 9.76 us.

### Mismatch

Each row below runs ten samples with fixed seeds (`samples = 10` in signoff/cumbra.toml).

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| op-amp quiescent current | at most 12 uA | 6.51 to 8.08 | | 9.16 to 10.97 | integ |
| comparator decision before p2d, 1 mV past its trip point | at least 1 ns | 3.21 to 3.65 | 4.69 to 5.57 | 2.18 to 2.49 | cmp_margin |
| comparator offset | | -68 to +34 mV | -69 to +34 mV | -68 to +34 mV | cmp_margin |

The comparator's offset has a sigma of 32 mV at every corner. It sits behind two integrators, so
the loop shapes it away, and it only moves x2's resting level.

### Crossings

`make crossings` runs each block's shortest bench once at the crossings of the specification's
ranges: ss_hot (ss, 1.62 V, 85 C), ff_cold (ff, 1.98 V, -40 C), ff_low (ff, 1.62 V, 85 C), and the
passives against the transistors, ss with resistors and capacitors low (ss_pl) and ff with them
high (ff_ph). These runs are outside CI.

| figure | limit | ss_hot | ff_cold | ff_low | ss_pl | ff_ph | bench |
|---|---|---|---|---|---|---|---|
| settling, rising and falling (ns) | at most 250 | 232, 202 | 139, 152 | 135, 151 | 121, 146 | 249.5, 208 | integ |
| step, rising (V) | 0.396 to 0.404 | 0.3992 | **0.4082** | 0.3983 | 0.4029 | 0.4014 | integ |
| step, falling (V) | -0.404 to -0.396 | -0.4036 | **-0.3934** | **-0.4104** | -0.3977 | -0.4011 | integ |
| op-amp quiescent current (uA) | at most 12 | 7.09 | 7.07 | 9.07 | 6.63 | 7.26 | integ |
| phase margin, phase 2, first and second (deg) | at least 60 | 76.5, 99.3 | 69.6, 99.0 | 70.9, 98.9 | 69.2, 98.5 | 77.4, 100.3 | pm |
| phase margin, phase 1, first and second (deg) | at least 60 | 98.2, 112.3 | 89.8, 112.6 | 90.9, 112.3 | 87.5, 110.5 | 99.8, 115.1 | pm |
| op-amp alone, phase margin (deg) | 60 in signoff/opamp.toml | 73.6 | **58.3** | 64.3 | **56.2** | 73.8 | opamp_loop |
| linearity (uV) | at most 20 | **23.4** | 18.8 | **21.1** | 3.6 | **46.9** | lin |
| bias current (uA) | | 1.01 | 0.98 | 1.29 | 1.02 | 0.97 | startup |
| bootstrapped switch, worst R_on (kohm) | | 0.80 | 0.30 | 0.58 | 0.59 | 0.44 | bsw_ron |
| comparator decision at 1 mV (ns) | | 5.32 | 2.60 | 3.46 | 6.39 | 3.00 | comparator |
| p1 to p2 and p2 to p1 gaps (ns) | | 14.3, 6.7 | 7.6, 3.2 | 8.9, 4.4 | 10.8, 5.3 | 12.3, 4.8 | clkgen |

Every block works at every crossing, and the locked phase margins hold there. Three kinds of miss
are listed and not mended yet. The steps at ff_cold and ff_low carry a charge offset of about
+7 and -6 mV a cycle, most likely the charge that the top-plate switch's boost draws from the
summing node, which a fixed capacitor cancels only near the specification's corners. The op-amp alone, with no switch network, keeps 56 to 58
degrees at ff_cold and ss_pl, while the integrator loops keep at least 69. The linearity residual
grows at the hot crossings, as at ff_hot.

### Transistor tone

`make tone` runs the whole modulator on transistors, the first op-amp extracted, with a 1 kHz
tone at -3 dBFS through 1 kohm, and reads 4096 decisions after dv with a Hann window, DC and its
lobe excluded. It runs at reltol = 1e-4, because at 1e-3 the simulator's own error on the sampled
input capped the SNDR near 74 dB (doc/design-notes.md, the tone entry). Transistor noise is absent
from a transient run, so its figures show distortion and the loop's own shaping, not the
circuit's noise floor. Beside each corner's figures, benches/tone.py prints the ideal loop's
difference equations on the same input and record, and the range that the ideal loop spans over
40 fixed-seed draws of small offsets (1 mV at the input, 2 mV at the comparator) and start states.

The run of this version took 103 minutes for the three corners side by side (`make tone`,
extracted op-amp, bootstrapped switches), with other runs on four more cores:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| tone level (dBFS) | -2.99 | -2.99 | -2.99 |
| SNDR in 4 kHz (dB) | 81.67 | 76.30 | 81.03 |
| H2 (dBc) | -95.1 | -88.7 | -94.7 |
| H3 (dBc) | -84.4 | -78.9 | -84.7 |
| H4 (dBc) | -90.0 | -79.6 | -80.9 |
| H5 (dBc) | -85.9 | -78.9 | -77.7 |
| ideal loop, same record: SNDR (dB), H3 (dBc) | 79.99, -83.8 | 79.97, -83.8 | 80.05, -84.0 |
| ideal loop over 40 draws: SNDR (dB) | 74.8 to 85.5 | 74.8 to 85.7 | 75.0 to 85.5 |
| ideal loop over 40 draws: worst H3 (dBc) | -77.1 | -77.1 | -77.3 |

Every corner lies inside the range of the ideal loop itself, so a record of 4096 decisions shows
no distortion of the circuit's own. ss_cold sits 3.7 dB below the ideal loop on the same record,
with H3 at -78.9 dBc, which the ideal loop reaches with offsets of a few millivolts. Runs of 1024
decisions with x1 and the summing node saved put the first integrator's per-cycle error at -104
to -109 dBc for the harmonics at the three corners. The model's noise-free SNDR on 65536 decisions
is 81.8 to 82.9 dB (sndr bench), so the model leaves out nothing that this run can resolve.

### Layout

![First op-amp layout](doc/opamp-layout.png)

The first op-amp is 84.3 x 101.0 um (layout/opamp.py). `signoff run signoff/opamp.toml` ends in
SIGNOFF PASS: no DRC errors in KLayout and Magic, an LVS match in netgen, and the op-amp's own
loop on the extracted netlist at 66.1, 67.8 and 64.0 degrees at tt, ss_cold and ff_hot. The
input pair, the follower and the mirror loads are interdigitated with dummies, and a planted
shorted dummy (tests/faults/opamp_shorted_dummy.patch) is caught by LVS.

### Sequencer flow

`make flow` runs flow/run.sh, which takes rtl/sequencer.sv through the stock OpenROAD-flow-scripts
on sky130hd (flow/config.mk and flow/sequencer.sdc) to a routed GDS in build/flow. Yosys reads the
SystemVerilog with its slang front end. The flow repairs timing at two Liberty corners of
sky130_fd_sc_hd, slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C), with a hold margin of
0.15 ns. The SDC clocks clk at 976.5625 ns (1.024 MHz) and derates every delay by 5 %, early and
late. The inputs (rst_n, en, q) arrive 2 ns after the clock edge from a buf_4, and the outputs
(rst_int, rst_cmp, dv, dout) have an output delay of a tenth of the period into 20 fF.

After the flow, flow/report.tcl opens the final database with the flow's extracted parasitics,
runs the detailed router's DRC check and check_antennas on it again, and times it at both corners
with the clock propagated. Each slack printed is the worse of the two corners. The script exits
non-zero and prints no figure when the flow fails, a report is missing or a figure cannot be read.

The block has nine flip-flops and 36 cells besides taps and fill, on a die of 39.9 x 39.9 um. The
figures below are from `signoff sim signoff/cumbra.toml flow --corner tt` (routed layout,
parasitics extracted by the flow's OpenRCX), which took 60 s on 8 cores. The same script alone
takes 47 s on two cores.

| figure | limit | value | worst corner |
|---|---|---|---|
| detailed-route violations | 0 | 0 | |
| antenna violations | 0 | 0 | |
| worst setup slack | at least 0 ns | 876.768 ns | slow |
| worst hold slack | at least 0 ns | 0.212 ns | fast |

Setup is bound by the output budget (dv to rst_int). Hold is bound by the synchronizer's second
flop at the fast corner, where the slack is 0.222 ns without the derate. KLayout's DRC deck and
LVS are not run on the routed block (the flow's `make lvs` fails as installed), and neither is a
gate-level simulation of the routed netlist.

### Sequencer logic

`make logic` runs logic/run.sh, which compiles two testbenches in Icarus Verilog and prints their
figures. logic/sequencer_tb.sv runs rtl/sequencer.sv inside the model of the modulator (model/,
with its default parameters and its noise off) and checks:

- dv rises on the tenth rising clock edge after en, together with the fall of rst_int,
- rst_cmp falls one clock cycle after rst_int,
- dout equals the model's decision of the previous cycle while dv is high, and is low before,
- en dropped in the middle of a wake-up or of a conversion, and rst_n during a conversion, return
  every output to its reset state at once, and the wake-up count starts again from zero.

Every miss is printed with its time and counted in logic.failures. logic/sequencer_reset_tb.sv
leaves every flip-flop unknown, as Icarus does, applies rst_n with en and q unknown as well, and
counts the samples after it in which any output is unknown (logic.unknown_outputs). Both read 0
(`bash logic/run.sh`, Icarus 13, 163 decisions compared). The planted fault
tests/faults/sequencer_rst_cmp_with_rst_int.patch releases the comparator on the same edge as the
integrators, and the bench counts 2 failures on it.

### Run times

The last CI run, `.ci/run` on a clean clone with an empty HOME on an otherwise idle machine of
8 cores, took 1415 s (23.6 minutes) and ended green, with SIGNOFF OPEN for signoff/cumbra.toml (33
of 36 rows met, the three others in signoff/pending, and 3 of 3 planted faults caught) and SIGNOFF
PASS for signoff/opamp.toml. The spec group took 1296 s and the faults 102 s. The run before it,
on the same circuits, took 1217 s. In that earlier run the
whole-circuit benches took about 9.6 minutes a corner for mod and 9.5 for agree, wake 2.3, sndr 2
and cmp_margin about 1.7 minutes a mismatch sample.

mod and agree each simulate three whole modulators on transistors for 137 us, so they miss the
aim of 5 minutes a bench and corner. mod alone at tt takes 7 min 58 s with the tone alongside
(`signoff sim signoff/cumbra.toml mod --corner tt --samples 0`), after its steps were allowed to
grow to 50 ns where nothing switches (9 min 24 s before; the first cut's mod took about 255 s). The
solver needs about 5.4 Newton iterations a time point, and the evaluation of the devices takes
three quarters of the time. The gear method and looser node tolerances gave nothing.

Figures that miss are listed with their reasons in signoff/pending. The findings of both design
reviews, with their runs, are in doc/design_review.rst, and the failures met on the way in
doc/design-notes.md.

## Model

The model in model/ is a real-number SystemVerilog description of the loop, run in Icarus
Verilog. It contains one module for each block: integrator.sv (both integrators), comparator.sv
and the top cumbra_model.sv, which instantiates the sequencer's own RTL (rtl/sequencer.sv,
unchanged) so that clk, en, rst_int, rst_cmp, dv and dout are the sequencer's. The testbench
cumbra_model_tb.sv drives a tone or a DC level and writes the decisions after dv in the record
format of model/sndr.py. Voltages are taken from vcm and pass between modules through
$realtobits.

At the end of each phase 2 an integrator conserves the charge of its summing node's island:

    Ci x[n+1] - Ctot e(x[n+1]) = Ci x[n] - (Ci + Cp) e(x[n]) + Cs (w[n] - b[n]) - Cdac v[n]

Here w is the level sampled in phase 1 (vin, or x1 for the second integrator), b is the sampling
capacitor's bottom plate in phase 2 (v for the shared Cs1, vcm for Cs2a), Cdac is Cs2b in the
second integrator and nothing in the first, Ctot = Ci + Cp + Cs + Cdac, and e(x) is the op-amp's
summing-node level against its output, a cubic that holds the finite gain and its curvature.
Four fixed-point steps solve the equation. The output then slews and settles over the phase-2
window, and phase 1 recovers all of the remaining error but the sampling capacitors' share,
Cs/Ctot, which is the charge that stays on them.

| effect | how the model holds it | parameters and the deck that makes them |
|---|---|---|
| capacitors | the charge equation above | Cs1, Ci1, Cs2a, Cs2b, Ci2 from the MIM instances of circuits/integrator.spice at the corner (noise.sp, AC) |
| summing-node parasitic | Cp in the island | each integrator's feedback factor in phase 2, Cp = Ci/beta - Ci - Cs (noise.sp) |
| finite gain | e(x), fitted over +-0.4 V | each op-amp in inverting unity gain through 1 Gohm, output swept over +-0.45 V (gain.sp) |
| class AB slewing and settling | per integrator and edge, a slew rate, then a time constant | a 0.2 V step of x1 and a 0.1 V step of x2 each way on the integrators with their switches, clock generator and bias (steps.sp) |
| kT/C | 2kT/C a cycle on Cs1, Cs2a and Cs2b, for sampling and transfer | the capacitors above and the corner's temperature |
| first op-amp noise | one draw a cycle added to the sampled vin | .noise of the first integrator in phase 2 (noise.sp), in band and sampled as in opamp_noise |
| comparator offset | the decision threshold | the trip points after a 0 and after a 1, bisected to 0.5 mV (offset.sp) |
| wake-up | the power-down level, the approach to the reset level at the op-amp's slew and settling, the step when the reset switch opens, and the bias current over its final value | steps.sp, from power-down with en 5 ns after a rising edge and the reset released four cycles later |

The slew rate and time constant of each edge are the pair whose step reaches half its size and
comes within 1 mV at the times the transistors take. Where the transistors' tail is slower than
any such pair allows, the edge is taken as linear. The op-amp's in-band noise is drawn white,
with the power that .noise gives from 20 Hz to 4 kHz. A 1/f shape would put about a fifth of that
power below 62.5 Hz, inside the DC lobe that the SNDR measurement sets aside, so the white draw is
the pessimistic choice. Every draw is $dist_normal with a fixed seed (SIGNOFF_SEED, or 1).

The model leaves out the second op-amp's noise, which the first integrator shapes, the switches'
charge injection other than at the reset's release, the input switch's charge from the source,
the references' settling, x1's loading by Cs2a in phase 1, the comparator's hysteresis and
metastability, and every memory of the op-amp's slow internal nodes. The last is what the lin
bench points at, so the model does not show that residual. The agree bench compares the model's
decisions with the transistors' at three DC inputs (below).

### The sndr bench

`signoff sim signoff/cumbra.toml sndr --corner CORNER --samples 0` runs benches/sndr.py, which
writes the four decks of benches/sndr/ into the run folder with the corner's header and the
cells' netlists (the first op-amp extracted), runs steps.sp on one core while noise.sp, gain.sp
and offset.sp run on the other, and prints every parameter. It then compiles the model with the
parameters as an include, runs it at 1 kHz for 65536 decisions after dv at ten amplitudes from
-1 to -40 dBFS and once at -3 dBFS with the noise off, and takes each SNDR with model/sndr.py
(Blackman-Harris window, 4 kHz band). It exits non-zero when a simulation, a measurement or a
model run fails.

### Model figures

Every figure below is from the model, with parameters from `signoff sim signoff/cumbra.toml sndr
--corner CORNER --samples 0 -j 1` (first op-amp extracted, every other block on its schematic).

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| SNDR at -3 dBFS (dB) | at least 80, stretch 86 | **76.44** | **77.43** | **75.49** |
| SNDR at -6 dBFS (dB) | | 74.62 | 75.63 | 74.09 |
| SNDR at -40 dBFS (dB) | | 40.90 | 41.62 | 40.01 |
| peak SNDR over the sweep (dB) | | 76.44 | 77.43 | 75.76 |
| amplitude of the peak (dBFS) | | -3 | -3 | -4 |
| SNDR at -3 dBFS with every noise source off (dB) | | 81.81 | 81.89 | 82.89 |
| third harmonic at -3 dBFS (dBc) | | -84.4 | -83.7 | -84.4 |
| first op-amp noise, in band and sampled (uV) | | 23.23 | 20.66 | 25.87 |
| kT/C of Cs1 in band (uV) | | 6.57 | 5.46 | 7.63 |
| first op-amp DC gain (dB) | | 80.8 | 79.3 | 81.0 |
| x1 step, rising and falling, settled to 1 mV (ns) | | 110, 70 | 153, 132 | 97, 72 |
| x2 step, rising and falling, settled to 1 mV (ns) | | 174, 183 | 235, 245 | 125, 139 |
| comparator offset (mV) | | 0.50 | 0.50 | 1.50 |
| enable to dv (us) | | 9.761 | 9.761 | 9.761 |
| bench time, one corner on two cores of a shared machine (min:s) | | 1:36 | 1:42 | 1:40 |

The SNDR misses the specification's 80 dB at every corner, and the cause is the first op-amp's
noise, the figure that already misses its own 8 uV row. With every noise source off the model
reads 81.8 to 82.9 dB, the ideal loop's own limit, so finite gain, settling and offsets cost
nothing that shows. Runs of the tt model by hand, with only the op-amp's noise changed, read 81.67,
80.61, 79.82 and 78.82 dB for 0, 5, 8 and 13 uV, so the row needs the op-amp under about 7 uV.
The 86 dB stretch row lies above the ideal loop's limit and stays printed as unmet. One record
scatters by a few tenths of a decibel: at tt the same model read 76.17 to 76.77 dB for
amplitudes within 0.003 dB of -3 dBFS. With the noise off, the ideal loop's SNDR at -3 dBFS moves between 80.7 and
82.9 dB with the tone's phase, so the quiet figure is not a row.

The planted fault tests/faults/ci1_unit_missing.patch leaves one of Ci1's four units out. The
model then reads a1 = 0.333 and 73.80 dB at tt (75.20 dB with the noise off), and integ, the
shortest bench that catches it, reads a rising step of 0.535 V against the 0.396 to 0.404 V of
its own row, 0.533 to 0.535 V at the three corners. Since the sndr row misses without the fault,
the fault is aimed at integ's step row (`signoff sim` on a patched copy at tt for both benches,
and the faulted run of `signoff run signoff/cumbra.toml --only faults` for integ).

### The agree bench

`signoff sim signoff/cumbra.toml agree --corner CORNER --samples 0` runs benches/agree.py. It
starts the whole modulator on transistors (benches/agree/transistors.sp, three modulators at -0.6,
+0.1 and +0.5 FS from one sequencer, as in mod) on one core, makes the model's parameters from the
same block simulations as the sndr bench on the other, and then runs the model from the same
reset at the same three inputs for the 128 decisions after dv. The model's noise is off, since
the transistors are silent in a transient. The figure is the worst difference of the two 128-bit
means, in percent of full scale, where one decision is 1.56 %.

| figure (model against extracted) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ones of 128 at -0.6 FS, model and transistors | | 26, 26 | 26, 27 | 26, 27 |
| ones of 128 at +0.1 FS, model and transistors | | 70, 71 | 70, 70 | 70, 71 |
| ones of 128 at +0.5 FS, model and transistors | | 95, 96 | 95, 96 | 95, 96 |
| worst difference of the means (% FS) | at most 2 | 1.56 | 1.56 | 1.56 |

The runs took about 10 minutes a corner on two cores with the transistor tone on three more
(`signoff sim ... agree --corner tt`, then ss_cold and ff_hot side by side). The model and the
transistors differ by at most one decision in 128 at every input and corner.

## Running it

You need ngspice 45 with XSPICE, Verilator, Icarus Verilog 12 or later, GNU make, a C++
compiler, Python 3 with NumPy, and KLayout's Python module (or the klayout program) to draw the
op-amp. The sequencer's flow needs Yosys with read_slang, OpenROAD, KLayout and
OpenROAD-flow-scripts, whose flow folder FLOW_HOME names (/opt/orfs/flow when it is unset). The
sign-off also needs Magic and netgen, and `signoff`, the project's sign-off command, which must be
on PATH. PDK_ROOT must point at the folder that holds sky130A. The make targets stop with a message
naming whichever is missing. On Debian, NumPy comes from the python3-numpy package, and the klayout
module from PyPI when no KLayout is installed. `make datasheet` also needs matplotlib (PyPI), which
CI does not use.

To run the main job, the whole modulator at the typical corner (mod, wake and pd, printing their
figures), type:

```
make tt
```

To run the tests, which check the SNDR measurement and then sign off every configuration in
signoff/ and print the open items, type:

```
make test
```

`make test` first runs the SNDR module's unit tests (`make unit`), then `signoff run` on
signoff/cumbra.toml and signoff/opamp.toml. The verdict is the last line of each report. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, and the target fails on SIGNOFF FAIL or SIGNOFF ERROR. signoff/opamp.toml signs
off the drawn op-amp alone and ends in SIGNOFF PASS, and signoff/cumbra.toml ends in SIGNOFF OPEN
while the rows in signoff/pending stay open. The sign-off of cumbra.toml includes the sequencer's
flow (the flow bench), which `make flow` also runs alone in about a minute.

More targets run what CI leaves out, or one part of it:

| target | what it runs | time on 8 cores |
|---|---|---|
| `make tone` | the whole modulator on transistors with a 1 kHz, -3 dBFS tone over 4096 decisions at reltol 1e-4, tt, ss_cold and ff_hot side by side; SNDR and harmonics in build/tone | about 105 minutes |
| `make crossings` | each block's shortest bench at the five crossings above, in build/crossings | about 20 minutes |
| `make gds` | the op-amp's layout into build/gds/opamp.gds | seconds |
| `make flow` | the sequencer through OpenROAD-flow-scripts, its four figures | about a minute |
| `make logic` | the sequencer's bench around the model and its reset test in Icarus | seconds |
| `make datasheet` | integ, opamp_loop, wake and sndr at the three corners, then doc/plots.py, which draws the datasheet's plots and the op-amp's layout picture (needs matplotlib from PyPI) | about 10 minutes |

While designing, you can run one bench at one corner with
`signoff sim signoff/cumbra.toml BENCH --corner tt --samples 0`. Benches that probe device
parameters (opamp_dc) need `--schematic`, because the extracted op-amp's devices are renumbered.

CI runs `.ci/run`, which installs what the machine lacks, builds the co-simulation library from
rtl/ and the op-amp's layout, and calls `make test`.

## Files

| folder | contents |
|---|---|
| cells/ | leaf blocks: opamp, opamp2, bias, clkgen, bsw, tgate, sw, comparator, refsw, inv |
| circuits/ | the integrators, split into their switch networks and op-amps, and the analog top |
| benches/ | ngspice decks, one per bench, the tone's post script, the sndr and agree benches (sndr.py and agree.py, their decks in sndr/ and agree/) and the crossings' configuration |
| layout/ | the op-amp's layout script and the script that draws its picture |
| model/ | the real-number model (SystemVerilog, for Icarus) and the SNDR measurement (sndr.py, NumPy) |
| rtl/ | the sequencer and its d_cosim wrapper |
| flow/ | the sequencer's OpenROAD-flow-scripts configuration, SDC, run script and report |
| logic/ | the sequencer's testbench around the model, its reset test and their run script |
| signoff/ | the sign-off configurations, the specification's locked limits and the pending list |
| tests/ | the SNDR module's unit tests, their inputs (cases/) and the planted faults (faults/) |
| doc/ | the datasheet and its plots (plots.py), the review table, the design notes and the op-amp's operating point |
