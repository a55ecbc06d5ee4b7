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
`signoff run signoff/cumbra.toml` (the run that `.ci/run` made on a clean clone of this version),
the same run that `make test` makes, and each names its bench in benches/. The benches drive vcm,
vrefp and vrefn through 50 ohm, each with 100 pF.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| SNDR at -3 dBFS, 2^18 decisions (model) | at least 80 dB | **79.50** | **79.41** | **79.00** | sndr |
| model against transistors, 128-bit means at -0.6, +0.1, +0.5 FS | at most 2 % FS | 1.56 | 1.56 | 1.56 | agree |
| bitstream mean error, 128 bits at -0.6, +0.1, +0.5 FS | at most 3 % FS | 0.63 | 0.94 | 2.19 | mod |
| active supply current | at most 60 uA at tt | 34.4 | | | mod |
| enable to data-valid | at most 10 us | 9.76 | 9.76 | 9.76 | wake |
| bias current error at data-valid | at most 2 % | < 0.01 | < 0.01 | < 0.01 | wake |
| first-integrator output from its reset level at data-valid | at most 10 mV | 0.19 | 0.67 | 3.95 | wake |
| second-integrator output from its reset level at data-valid | at most 10 mV | 0.12 | 0.17 | 1.39 | wake |
| power-down current, supply, vcm, references and input | at most 200 nA | 2.1 | 1.3 | 13.2 | pd |
| bias current after a slow ramp over that after an en edge | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | startup |
| first-integrator slew, rising | at least 5 V/us | 25.1 | 7.4 | 33.4 | integ |
| first-integrator slew, falling | at least 5 V/us | 154 | 28.6 | 188 | integ |
| settling to 1 mV of a 0.4 V step, rising, one step in one chop state, the first rising step after the reset release | at most 250 ns | 190 | 132 | 170 | integ |
| settling to 1 mV of a 0.4 V step, falling, one step in one chop state | at most 250 ns | 181 | 227 | 130 | integ |
| first-integrator step, rising (own row) | 0.396 to 0.404 V | 0.4003 | 0.3976 | 0.3990 | integ |
| first-integrator step, falling (own row) | -0.404 to -0.396 V | -0.3997 | -0.4027 | -0.4001 | integ |
| op-amp quiescent current, its own supply current without the bias current into its ib input | at most 12 uA | 8.97 | 7.79 | 10.61 | integ |
| phase margin, first integrator, phase 2 | at least 60 deg | 72.7 | 77.8 | 68.4 | pm |
| phase margin, second integrator, phase 2 | at least 60 deg | 99.1 | 98.9 | 99.3 | pm |
| phase margin, first integrator, phase 1 (own row) | at least 60 deg | 106.2 | 110.6 | 100.7 | pm |
| phase margin, second integrator, phase 1 (own row) | at least 60 deg | 112.2 | 111.0 | 113.3 | pm |
| first-op-amp noise, chopped estimate, input-referred (own row) | at most 8 uV | **12.49** | **10.57** | **14.38** | sndr |
| offset behind the input chopper, rejection by chopping (own row) | at least 30 dB | 52.2 | 63.2 | 48.1 | chop |
| first-integrator charge against vin, worst deviation from a line (own row) | at most 20 uV | 11.1 | 3.8 | **37.8** | lin |

At ss, 1.62 V, 85 C (`--corner ss_cold --at temp=85`, own rows) the steps are +0.3981 and
-0.4000 V and the falling slew is 61 V/us. The integ bench's slew figures start where the output
crosses 20 % of its step, which on most edges is still inside its quick recovery from the summing
node's kick, so the settling rows are the ones that bind. The bold figures miss and stand in
signoff/pending with their reasons. The first op-amp's noise is now its thermal noise sampled at
the end of phase 2 (12.09, 10.19 and 13.96 uV of the totals), since chopping leaves about 2 uV of
flicker in band, and it sets the model's SNDR about 0.5 to 1 dB under 80 dB (see Model below).
The linearity residual at ff_hot lies in the q = 1 cycle, which reads a bowl of +38 to -36 uV
over vin. The model agrees with the transistors within one decision in 128 (agree bench, below).
The wake-up stretch row of 5 us is printed as unmet, since eight wake cycles give 9.76 us.

The integ bench also prints the extremes of the output and of the summing node while each step
settles (review finding T4). The full-scale plate step of that bench kicks both beyond the rails:

| extreme on the integ bench's steps (V) | tt | ss_cold | ff_hot | ss, 1.62 V, 85 C |
|---|---|---|---|---|
| x1 on the rising step, lowest | -0.454 | -0.447 | -0.439 | -0.454 |
| summing node on the rising step, lowest | -0.290 | -0.260 | -0.273 | -0.287 |
| x1 on the falling step, highest | 2.249 | 2.182 | 2.265 | 2.151 |
| summing node on the falling step, highest | 2.079 | 2.035 | 2.097 | 1.982 |

### Mismatch

Each row below runs ten samples with fixed seeds (`samples = 10` in signoff/cumbra.toml).

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| op-amp quiescent current, its own supply current without the bias current into its ib input | at most 12 uA | 8.00 to 9.82 | | 9.56 to 11.46 | integ |
| comparator decision before p2d, 1 mV past its trip point | at least 1 ns | 3.21 to 3.65 | 4.69 to 5.57 | 2.18 to 2.49 | cmp_margin |
| comparator offset | | -68 to +34 mV | -69 to +34 mV | -68 to +34 mV | cmp_margin |

The comparator's offset has a sigma of 32 mV at every corner. It sits behind two integrators, so
the loop shapes it away, and it only moves x2's resting level.

### Crossings

`make crossings` runs each block's shortest bench once at the crossings of the specification's
ranges: ss_hot (ss, 1.62 V, 85 C), ff_cold (ff, 1.98 V, -40 C), ff_low (ff, 1.62 V, 85 C), and the
passives against the transistors, ss with resistors and capacitors low (ss_pl) and ff with them
high (ff_ph). These runs are outside CI and use the first op-amp's schematic. The figures below are
from the run of this version (`make crossings`, 24 minutes on four cores beside the tone run):

| figure | limit | ss_hot | ff_cold | ff_low | ss_pl | ff_ph | bench |
|---|---|---|---|---|---|---|---|
| settling, rising and falling, one step each in one chop state (ns) | at most 250 | **287.7**, 228.9 | 112.7, 131.8 | 190.0, 132.5 | 173.1, 121.9 | 214.3, 247.1 | integ |
| step, rising (V) | 0.396 to 0.404 | 0.3981 | **0.4050** | 0.3970 | 0.4003 | 0.3985 | integ |
| step, falling (V) | -0.404 to -0.396 | -0.4000 | **-0.3955** | -0.3986 | -0.3997 | -0.4003 | integ |
| op-amp quiescent current, its own supply without the current into ib (uA) | at most 12 | 8.04 | 10.38 | 10.01 | 10.57 | 7.78 | integ |
| phase margin, phase 2, first and second (deg) | at least 60 | 72.8, 99.3 | 72.0, 99.1 | 68.5, 98.9 | 72.0, 98.5 | 73.5, 100.3 | pm |
| phase margin, phase 1, first and second (deg) | at least 60 | 105.7, 112.3 | 101.6, 112.7 | 99.5, 112.3 | 101.9, 110.5 | 108.6, 115.1 | pm |
| op-amp alone, phase margin (deg) | 60 in signoff/opamp.toml | 72.6 | 64.7 | 64.4 | 62.1 | 75.0 | opamp_loop |
| linearity (uV) | at most 20 | **31.8** | 10.7 | **34.3** | 9.5 | **65.4** | lin |
| bias current (uA) | | 0.91 | 1.15 | 1.12 | 1.27 | 0.83 | startup |
| bootstrapped switch, worst R_on (kohm) | | 0.80 | 0.30 | 0.58 | 0.59 | 0.44 | bsw_ron |
| comparator decision at 1 mV (ns) | | 5.32 | 2.60 | 3.46 | 6.39 | 3.00 | comparator |
| p1 to p2 and p2 to p1 gaps (ns) | | 14.3, 6.7 | 7.6, 3.2 | 8.9, 4.4 | 10.8, 5.3 | 12.3, 4.8 | clkgen |

Every block works at every crossing, and every phase margin holds there, the op-amp's own loop
included (56 and 58 degrees at ss_pl and ff_cold before the chopper). Three kinds of miss are listed
and not mended yet. The rising step at ss_hot settles in 288 ns: its slew rate there is 8.5 V/us, the
lowest of any run, since ss_hot takes the low end of the bias (0.91 uA) with the slow devices. The
steps at ff_cold carry a charge offset of about +5 mV a cycle, as before the chopper, most likely the
charge that the top-plate switch's boost draws from the summing node, which a fixed capacitor
cancels only near the specification's corners. The linearity residual grows at the hot crossings,
as at ff_hot, and most with the passives high.

### Transistor tone

`make tone` runs the whole modulator on transistors, the first op-amp extracted, with a 1 kHz
tone at -3 dBFS through 1 kohm, and reads 4096 decisions after dv with a Hann window, DC and its
lobe excluded. It runs at reltol = 1e-4, because at 1e-3 the simulator's own error on the sampled
input capped the SNDR near 74 dB (doc/design-notes.md, the tone entry). Transistor noise is absent
from a transient run, so its figures show distortion and the loop's own shaping, not the
circuit's noise floor. Beside each corner's figures, benches/tone.py prints the ideal loop's
difference equations on the same input and record, and the range that the ideal loop spans over
40 fixed-seed draws of small offsets (1 mV at the input, 2 mV at the comparator) and start states.

For the chopped design, `make tone` ran for 2 h 50 min at the three corners side by side, with
other runs on five more cores, and was stopped unfinished; its bench now allows 400 minutes. Its
SNDR and harmonics are therefore not measured on this version. The figures of the design before
the chopper (extracted op-amp, 103 minutes) were 81.67, 76.30 and 81.03 dB at tt, ss_cold and
ff_hot, H3 -84.4, -78.9 and -84.7 dBc, each inside the ideal loop's own range over 40 draws on the
same record (74.8 to 85.7 dB).

Scratch copies of the tone deck with 1024 decisions, the same deck otherwise, were run at the
three corners to read the first integrator's extremes in the running loop at -3 dBFS (T4 of the
review); they too were stopped unfinished after 100 minutes (77 on the CPU), mostly beside the CI
run. The extremes are measured on the integ bench's steps of 0.4 V in x1 (table above); at
-3 dBFS no cycle of the running loop steps x1 by more than 0.25 x 0.68 V, about 0.17 V.

The model's SNDR with its noise off on 2^18 decisions is 82.09, 81.15 and 82.44 dB (model with
the extracted op-amp's parameters, sndr bench in the sign-off run of this design), beside the ideal loop's 81.51 to 82.66 dB on the same record.

### Layout

![First op-amp layout](doc/opamp-layout.png)

The first op-amp with its load chopper is 90.5 x 106.2 um (layout/opamp.py).
`signoff run signoff/opamp.toml` ends in SIGNOFF PASS: no DRC errors in KLayout and Magic, an LVS
match in netgen, and the op-amp's own loop on the extracted netlist at 68.8, 73.0 and 64.2 degrees
at tt, ss_cold and ff_hot (a scratch copy of this version, `signoff run signoff/opamp.toml -j 2`).
Rows are stacked from the bottom: the input pair and the follower interleaved in one strip of 3/2
fingers with end dummies, the load chopper's NMOS and PMOS rows, each the same after a half turn
with a and b swapped, the mirror loads interleaved with dummies beside the output PMOS, the
pseudo-resistors, the output NMOS under the capacitors, and the capacitors and the nulling
resistor. A planted shorted dummy (tests/faults/opamp_shorted_dummy.patch) is caught by LVS. The
input chopper and the chop clock stay on their schematics, like every switch.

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

`.ci/run` on a clean clone of this version, with an empty HOME on an idle machine of 8 cores,
took 2266 s (38 minutes) and ended green, over the aim of 30 minutes. signoff/cumbra.toml ended in
SIGNOFF OPEN with only the three pending rows failing (its spec group took 2018 s and its planted
faults 231 s), and signoff/opamp.toml in SIGNOFF PASS. mod and agree each simulate three whole
modulators on transistors for 137 us, and since the first op-amp is chopped they take about
22 CPU-minutes a corner: on the previous version, which still held a 0 V source in the analog top,
mod alone at tt, extracted op-amp, took 22 minutes with four other runs on the machine
(`signoff sim signoff/cumbra.toml mod --corner tt --samples 0`), and a 25 us scratch copy of that
deck took 5158 time points and 28.7 thousand Newton iterations in 4 min 27 s, three quarters of
it in device evaluation. With the chop clock replaced by fixed levels it took 23.1 thousand
iterations and 3 min 12 s, so the chop clock and chopper cost about 40 %. signoff/cumbra.toml doubles every time-out (patience = 2), because a CI run of the previous
version beside three scratch tone runs timed mod out at 30 minutes and agree at 40. The CI run
before the chopper took 1415 s (23.6 minutes).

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
$realtobits. The loop's ideal difference equations, with no circuit in them, are in model/ideal.py.

At the end of each phase 2 an integrator conserves the charge of its summing node's island:

    Ci x[n+1] - Ctot e_s(x[n+1]) = Ci x[n] - (Ci + Cp) e_s(x[n]) + Cs (w[n] - b[n]) - Cdac v[n]

Here w is the level sampled in phase 1 (vin, or x1 for the second integrator), b is the sampling
capacitor's bottom plate in phase 2 (v for the shared Cs1, vcm for Cs2a), Cdac is Cs2b in the
second integrator and nothing in the first, Ctot = Ci + Cp + Cs + Cdac, and e_s(x) is the op-amp's
summing-node level against its output in chop state s, a cubic that holds the offset, the finite
gain and its curvature. Four fixed-point steps solve the equation. The output then slews and
settles over the phase-2 window, and phase 1 recovers all of the remaining error but the sampling
capacitors' share, Cs/Ctot, which is the charge that stays on them.

The first op-amp is chopped at f_s/2. Its state s is straight at the reset's release, so the first
phase 2 runs straight, and it changes as each phase 2 ends, after Cs1's top plate has left the
summing node. The island keeps its charge through the swap, so the output moves to the x' that solves

    Ci x' - (Ci + Cp) e_s'(x') = Ci x - (Ci + Cp) e_s(x)

and the second integrator samples x'. The part of the offset that changes sign with the state
therefore stays on x1 as a square wave at f_s/2, and only the mean of the two states' offsets
acts as an input offset. The second op-amp is not chopped and has one cubic.

| effect | how the model holds it | parameters and the deck that makes them |
|---|---|---|
| capacitors | the charge equation above | Cs1 (two units), Ci1 (eight units), Cs2a, Cs2b and Ci2, each the sum of the MIM instances of circuits/integrator.spice on its two nodes, at the corner (noise.sp, AC) |
| summing-node parasitic | Cp in the island | each integrator's feedback factor in phase 2, Cp = Ci/beta - Ci - Cs (noise.sp) |
| offset and finite gain | e_s(x), fitted over +-0.4 V, one cubic for each chop state of the first op-amp | each op-amp in inverting unity gain through 1 Gohm, output swept over +-0.45 V, the first op-amp once straight and once with its inputs and chop lines crossed (gain.sp) |
| chopper | the state s, straight at the reset's release and swapped at each phase 1, with the island's charge kept through the swap | the two cubics above |
| class AB slewing and settling | per integrator and edge, a slew rate, then a time constant | a 0.2 V step of x1 and a 0.1 V step of x2 each way, in the second and third straight phase 2 after the reset's release, on the integrators with their switches, chopper, clock generator and bias (steps.sp) |
| kT/C | 2kT/C a cycle on Cs1, Cs2a and Cs2b, for sampling and transfer | the capacitors above and the corner's temperature |
| first op-amp noise | one white draw a cycle added to the sampled vin, with the chopped estimate's in-band power | .noise of the first integrator in phase 2 with the op-amp held straight (noise.sp): the thermal parts from 20 Hz to 4 kHz, the flicker density near 512 kHz times 3980 Hz, and the output noise from 1 kHz to 1 GHz times beta over sqrt(OSR) |
| comparator offset | the decision threshold | the trip points after a 0 and after a 1, bisected to 0.5 mV (offset.sp) |
| wake-up | the power-down level, the approach to the reset level at the op-amp's slew and settling, the step when the reset switch opens, and the bias current over its final value | steps.sp, from power-down with en 5 ns after a rising edge and the reset released four cycles later, x1's level after the release read two cycles on |

The slew rate and time constant of each edge are the pair whose step reaches half its size and
comes within 1 mV at the times the transistors take. Where the transistors' tail is slower than
any such pair allows, the edge is taken as linear. The edges are measured after one cycle in
each chop state, because the chopper's switches have no boost until they have been open once.
For the same reason the first integrator's level after the release is read where the second
straight phase 2 starts (the two cycles before it add no charge), so that it holds the chopper's
first swap. steps.sp also prints the first phase 2 after the release (x1_first_mv, step1_first_v
and settle1_first_ns, a 0.1 V step), which the model does not carry.

.noise sees one operating point and no chopping, so the deck lists every device's noise with its
parts and benches/sndr.py adds them up. A MOSFET's flicker is its 1overf part and its thermal
noise every other part (id, rd, rs and the body resistances), and a resistor's thermal noise is
its own. The thermal parts are summed from 20 Hz to 4 kHz. The flicker of the input pair and of
the mirror loads, which the chopper moves, is summed from 510 to 514 kHz and scaled to the band's
3980 Hz. The bench finds those devices in the netlist by their gates on inp, inn and gl, so it
finds them in the extracted op-amp too, whose devices are renumbered. Every other device (the
follower, the bias branches and the output stage) keeps its own flicker from 20 Hz to 4 kHz. Each
sum is referred to the input with the gain of the same run (inoise over onoise). Every term is
white in band but that last flicker, which the model draws white with the same power, the
pessimistic choice. The bench prints the six largest sources with both of their flicker figures.
The own row opamp_noise_total reads this estimate (sndr.vn_total_uv), and benches/opamp_noise.sp
is the op-amp's own design bench, which splits the input-referred density instead. Every draw is
$dist_normal with a fixed seed (SIGNOFF_SEED, or 1).

The model leaves out the second op-amp's noise, which the first integrator shapes, the switches'
charge injection other than at the reset's release, the chopper's charge injection and the
charge that each swap moves between the island and vcm through the pair's gates, the input
switch's charge from the source, the references' settling, x1's loading by Cs2a in phase 1, the
comparator's hysteresis and metastability, and every memory of the op-amp's slow internal nodes.
The last is what the lin bench points at, so the model does not show that residual. The agree
bench compares the model's decisions with the transistors' at three DC inputs (below).

### The sndr bench

`signoff sim signoff/cumbra.toml sndr --corner CORNER --samples 0` runs benches/sndr.py, which
writes the four decks of benches/sndr/ into the run folder with the corner's header and the
cells' netlists, runs steps.sp on one core while noise.sp, gain.sp and offset.sp run on the other,
and prints every parameter. It then compiles the model with the parameters as an include, runs
it at 1 kHz for 2^18 decisions after dv at ten amplitudes from -1 to -40 dBFS and once at -3 dBFS
with the noise off, two runs at a time, and takes each SNDR with model/sndr.py (Blackman-Harris
window, 4 kHz band). Beside sndr_db it prints the range of the ideal loop on a record of the same
length, tone and window, over 40 fixed-seed draws of tone phase, start state (10 mV) and offsets
(1 mV at the input, 2 mV at the comparator): the lowest, the 10th percentile, the mean and the
highest. The same draws give the range that benches/tone.py prints on its own record. The bench
exits non-zero when a simulation, a measurement, a listing of the noise deck or a model run fails.

### Model figures

Every figure below is from the model, with parameters from the sndr bench within `signoff run
signoff/cumbra.toml` (the run of this version, first op-amp extracted, every other block on its
schematic, Cs1 = 3 pF).

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| SNDR at -3 dBFS, 2^18 decisions (dB) | at least 80, stretch 86 | **79.50** | **79.41** | **79.00** |
| ideal loop at -3 dBFS over 40 draws: lowest, 10th percentile, mean, highest (dB) | | 81.51, 81.79, 82.12, 82.66 | the same | the same |
| SNDR at -6 dBFS (dB) | | 79.09 | 79.45 | 77.88 |
| SNDR at -40 dBFS (dB) | | 44.92 | 46.20 | 44.30 |
| peak SNDR over the sweep (dB) | | 80.10 | 80.04 | 79.04 |
| amplitude of the peak (dBFS) | | -4 | -5 | -4 |
| SNDR at -3 dBFS with every noise source off (dB) | | 82.09 | 81.15 | 82.44 |
| second and third harmonics at -3 dBFS (dBc) | | -101.6, -84.0 | -87.7, -84.5 | -99.8, -83.7 |
| first op-amp noise: thermal, flicker, sampled, total (uV) | | 2.37, 2.05, 12.09, 12.49 | 2.04, 1.94, 10.19, 10.57 | 2.60, 2.28, 13.96, 14.38 |
| kT/C of Cs1 in band (uV) | | 4.64 | 3.86 | 5.40 |
| first op-amp offset, straight, crossed and residual (uV) | | -12.2, -12.5, -12.4 | -122.6, -122.6, -122.6 | 89.9, 89.6, 89.7 |
| first op-amp DC gain (dB) | | 74.5 | 74.2 | 73.5 |
| x1 step, rising and falling, settled to 1 mV (ns) | | 122, 90 | 370, 170 | 106, 75 |
| x2 step, rising and falling, settled to 1 mV (ns) | | 175, 184 | 251, 251 | 126, 140 |
| first phase 2 after the release: x1 step (V) and settling (ns) | | 0.1006, 190 | 0.1691, 467 | 0.0995, 136 |
| comparator offset (mV) | | 0.50 | 0.50 | 1.50 |
| enable to dv (us) | | 9.761 | 9.761 | 9.761 |

At every corner the SNDR rests on the sampled term of the first op-amp's noise, since chopping
leaves about 2 uV of flicker in band. With every noise source off the model reads 82.1, 81.2 and
82.4 dB, inside or near the ideal loop's range, so finite gain, settling and offsets cost little.
At ss_cold the rising 0.2 V step of x1 overshoots by about 40 mV and reaches 1 mV only after
370 ns (steps.sp). The fit of a slew rate and a time constant to it gives a slow edge, which the
model turns into a second harmonic of -87.7 dBc, while the transistors are settled well inside the
472 ns window, so that part of the ss_cold figure is the fit's. The nominal devices give the first
op-amp a systematic offset that the chopper does not move (the two states' offsets agree), so only
mismatch offset is chopped. A record of 2^18 decisions still scatters by a few tenths of a
decibel: a tt model read 79.65 and 80.16 dB for amplitudes that differ by a rounding of the last
digit. The sndr bench takes about 4 to 6 minutes a corner on two cores.

Only the residual offset of the first op-amp reaches the loop's input. Runs by hand of an earlier
tt model (schematic op-amp) with a square wave of 1 and 5 mV added to the two states' offsets read
80.12 and 80.21 dB against 80.16 dB without it (81.86 to 82.26 dB with the noise off), so the
one-bit quantizer folds nothing of it into the band that a record of 2^18 decisions can resolve.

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
| ones of 128 at -0.6 FS, model and transistors | | 26, 26 | 26, 26 | 26, 27 |
| ones of 128 at +0.1 FS, model and transistors | | 71, 70 | 70, 71 | 71, 70 |
| ones of 128 at +0.5 FS, model and transistors | | 96, 96 | 95, 96 | 96, 96 |
| worst difference of the means (% FS) | at most 2 | 1.56 | 1.56 | 1.56 |

These figures are from the sign-off run that `.ci/run` made on a clean clone of this version. The
model and the transistors differ by at most one
decision in 128 at every input and corner.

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

`make test` first runs the unit tests (`make unit`), which cover the SNDR module and check that no
shipped subcircuit in cells/ or circuits/ holds an ideal source, switch or line. It then runs
`signoff run` on signoff/cumbra.toml and signoff/opamp.toml. The verdict is the last line of each
report. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, and the target fails on SIGNOFF FAIL or SIGNOFF ERROR. signoff/opamp.toml signs off
the drawn op-amp alone and ends in SIGNOFF PASS, and signoff/cumbra.toml ends in SIGNOFF OPEN while
the rows in signoff/pending stay open. The sign-off of cumbra.toml includes the sequencer's flow
(the flow bench), which `make flow` also runs alone in about a minute.

More targets run what CI leaves out, or one part of it:

| target | what it runs | time on 8 cores |
|---|---|---|
| `make tone` | the whole modulator on transistors with a 1 kHz, -3 dBFS tone over 4096 decisions at reltol 1e-4, tt, ss_cold and ff_hot side by side; SNDR and harmonics in build/tone | over 2 h 50 min for the chopped design (stopped unfinished; its bench now allows 400 minutes) |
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
| cells/ | leaf blocks: opamp, opamp2, bias, clkgen, chopgen, chopper, bsw, tgate, sw, comparator, refsw, inv |
| circuits/ | the integrators, split into their switch networks and op-amps, and the analog top |
| benches/ | ngspice decks, one per bench, the tone's post script, the sndr and agree benches (sndr.py and agree.py, their decks in sndr/ and agree/) and the crossings' configuration |
| layout/ | the op-amp's layout script and the script that draws its picture |
| model/ | the real-number model (SystemVerilog, for Icarus), the SNDR measurement (sndr.py, NumPy) and the loop's ideal difference equations (ideal.py) |
| rtl/ | the sequencer and its d_cosim wrapper |
| flow/ | the sequencer's OpenROAD-flow-scripts configuration, SDC, run script and report |
| logic/ | the sequencer's testbench around the model, its reset test and their run script |
| signoff/ | the sign-off configurations, the specification's locked limits and the pending list |
| tests/ | unit tests of the SNDR measurement, the ideal loop and the sndr bench's noise estimate, the shipped netlists' check, their inputs (cases/) and the planted faults (faults/) |
| doc/ | the datasheet and its plots (plots.py), the review table, the design notes and the op-amp's operating point |
