# Cumbra

Cumbra is a second-order, single-bit, switched-capacitor delta-sigma modulator for the microphone
channel of a voice codec on SKY130. It is clocked at 1.024 MHz, which gives an oversampling ratio
of 128 over a 4 kHz band, and it targets 80 dB SNDR in that band. The analog part draws 26.9 uA
(mod bench, schematic, tt), is power-gated between voice frames and raises data-valid within ten
clock cycles of enable.

Both integrator op-amps are two-stage amplifiers with a class AB input stage, after "A new class
AB differential input stage for implementation of low-voltage high slew rate op-amps and linear
transconductors" (sections 2 and 3). A flipped voltage follower holds the common source of the NMOS
input pair, and a capacitive CMOS common-mode detector drives the follower's gate, so the slew rate
is not tied to the quiescent current. The second stage is a Miller-compensated push-pull with a
quasi-floating NMOS gate.

Every block is hand-written SPICE on the sky130 devices nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po. The wake-up sequencer is SystemVerilog, co-simulated with the transistors in ngspice
through d_cosim and Verilator.

## Block diagram

```
          vrefp vrefn                              vrefp vrefn
           [refsw] <- q, p2d                        [refsw] <- q, p2d
              |                                        |
 vin -[sw p1d]-+-||Cs1-+-[opamp]- x1 -[sw p1d]-+-||Cs2a-+-[opamp]- x2 -[comparator]- q
               |  vcm  |  ||Ci1 |               |  vcm   |  ||Ci2 |
                         reset sw                          reset sw
 [bias] beta multiplier with start-up -> ib1 ib2      clk -[clkgen]-> p1 p1d p2 p2d pc
 [sequencer] rst_n en clk q -> rst_int rst_cmp dv dout
```

The loop is the Boser-Wooley structure with both states halved, so that at -3 dBFS the first
integrator swings +-0.30 V and the second +-0.27 V around the 0.9 V common mode. With every voltage
taken from vcm and v = +-0.4 V set by q,

    x1[n+1] = x1[n] + a1 (u[n] - v[n])
    x2[n+1] = x2[n] + a2 x1[n] - b2 v[n]

with a1 = Cs1/Ci1 = 0.25, a2 = Cs2a/Ci2 = 0.5 and b2 = Cs2b/Ci2 = 0.25. The capacitors are
Cs1 = 1.5 pF, Ci1 = 6 pF, Cs2a = 0.25 pF, Cs2b = 0.125 pF and Ci2 = 0.5 pF, with the MIM top plate
on the summing node. Full scale is 0.4 V peak, set by the references of 0.5 and 1.3 V.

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

Every figure below is from a schematic simulation in ngspice (no block is drawn yet), at the
specification's corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors
high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). Each figure names its bench in
benches/. The rows with a limit are from the `signoff run` that `.ci/run` makes on a clean clone,
and the noise row is from `signoff sim signoff/cumbra.toml opamp_noise` at each corner.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| bitstream mean error, 128 bits at -0.6, +0.1, +0.5 FS | at most 3 % FS | 1.56 | 0.63 | 1.56 | mod |
| active supply current | at most 60 uA at tt | 26.9 | | | mod |
| enable to data-valid | at most 10 us | 9.76 | 9.76 | 9.76 | wake |
| bias current error at data-valid | at most 2 % | < 0.01 | < 0.01 | < 0.01 | wake |
| first-integrator output from its reset level at data-valid | at most 10 mV | 0.18 | 0.15 | 3.15 | wake |
| second-integrator output from its reset level at data-valid | at most 10 mV | 0.20 | 0.18 | 3.55 | wake |
| power-down current, supply, vcm, references and input | at most 200 nA | 2.4 | 1.1 | 16.4 | pd |
| bias current after a slow ramp over that after an en edge | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | startup |
| first-integrator slew, rising | at least 5 V/us | 12.6 | 5.46 | 16.6 | integ |
| first-integrator slew, falling | at least 5 V/us | 6.37 | **4.78** | 9.83 | integ |
| settling to 1 mV of a 0.4 V step, rising | at most 250 ns | 176 | 184 | 140 | integ |
| settling to 1 mV of a 0.4 V step, falling | at most 250 ns | 193 | **267** | 143 | integ |
| op-amp quiescent current | at most 12 uA | 7.47 | 5.15 | 10.34 | integ |
| op-amp quiescent current, 10 mismatch samples at tt | at most 12 uA | 8.71 (worst) | | | integ |
| phase margin, first integrator | at least 60 deg | 70.8 | 74.0 | 68.4 | pm |
| phase margin, second integrator | at least 60 deg | 99.1 | 99.3 | 99.1 | pm |
| in-band op-amp noise, 20 Hz to 4 kHz, input-referred | 4 uV budgeted | 17.7 | 16.8 | 18.6 | opamp_noise |

The two figures in bold miss the specification at ss_cold and stand in signoff/pending. The SNDR
(model), the model's agreement with the transistors, the logic bench and the sequencer's flow are
not built yet, so those rows are pending too. The wake-up stretch row of 5 us is printed as unmet,
since eight wake cycles give 9.76 us.

One clock cycle of one modulator costs about 0.6 s of ngspice. In the last CI run on 8 cores the
mod bench was the longest run at 254 to 258 s a corner, and the whole of `.ci/run` took 369 s. An
earlier run on the same 8 cores, with the mod deck 10 us longer, took 307 to 317 s a corner.

Figures that miss are listed with their reasons in signoff/pending, and the op-amp's and the
switches' own benches are summarized in doc/design_review.rst.

## Running it

The tools must be on PATH: ngspice (45, with XSPICE), Verilator, GNU make and a C++ compiler, and
`signoff`, the project's sign-off command. PDK_ROOT must point at the folder that holds sky130A.
The make targets stop with a message naming whichever is missing.

To run the main job, the whole modulator at the typical corner (mod, wake and pd, printing their
figures), type:

```
make tt
```

To run the tests, which sign off every configuration in signoff/ and then print the open items,
type:

```
make test
```

`make test` runs `signoff run` on signoff/cumbra.toml. The verdict is the last line of its
report. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, and the target fails on SIGNOFF FAIL or SIGNOFF ERROR. While designing,
you can run one bench at one corner with `signoff sim signoff/cumbra.toml BENCH --corner tt`.

CI runs `.ci/run`, which installs what the machine lacks, builds the co-simulation library from
rtl/ and calls `make test`.

## Files

| folder | contents |
|---|---|
| cells/ | leaf blocks: opamp, bias, clkgen, tgate, sw, comparator, refsw, inv |
| circuits/ | the integrators and the analog top |
| benches/ | ngspice decks, one per bench |
| rtl/ | the sequencer and its d_cosim wrapper |
| signoff/ | the sign-off configuration, the specification's locked limits and the pending list |
| tests/faults/ | planted faults, applied by signoff to a copy |
| doc/ | the review table and the design notes |
