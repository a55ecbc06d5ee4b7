# Cumbra datasheet

Cumbra is a second-order, single-bit, switched-capacitor delta-sigma modulator for the microphone
channel of a voice codec, on SKY130. It samples at 1.024 MHz and converts a 4 kHz band at an
oversampling ratio of 128. The analog core draws 34 uA while it converts, is powered down when
en is low, and raises data-valid 9.76 us after en rises. You supply the clock, the references
and the common mode, and you take a one-bit stream (dout) with a data-valid flag (dv) for your
decimation filter.

The loop is the Boser-Wooley structure with both integrator states halved (a1 = 0.25, a2 = 0.5,
b2 = 0.25), so its noise transfer function is (1 - z^-1)^2. Both integrator op-amps have a class
AB input stage: a flipped voltage follower holds the input pair's common source, and a CMOS
common-mode detector drives it, so the op-amps slew far beyond their quiescent current. The first
op-amp is chopped at 512 kHz, which moves its flicker noise and offset out of the band, and its
sampling capacitor is 3 pF. Every switch whose terminals leave the 0.7 to 1.1 V window is a
bootstrapped NMOS.

Every figure below says whether it comes from the model, from the schematic, or from the
extracted layout of the first op-amp (with every other block on its schematic), and names the
run that gave it. No figure is trimmed.

## Pins

| pin | direction | function |
|---|---|---|
| vin | analog in | input, 0.5 to 1.3 V, full scale +-0.4 V around vcm, through up to 1 kohm |
| vrefp, vrefn | analog in | references, 1.3 V and 0.5 V |
| vcm | analog in | common mode, 0.9 V |
| clk | digital in | 1.024 MHz master clock, also running in power-down |
| en | digital in | high to convert; low powers the analog core down |
| rst_n | digital in | asynchronous reset of the sequencer, active low |
| dout | digital out | the decision, retimed on the rising edge of clk; 1 means vin above the loop's feedback |
| dv | digital out | data valid, high while dout carries conversions |
| vdd, vss | supply | 1.62 to 1.98 V |

The analog top (circuits/cumbra.spice) also brings out the comparator decision q and takes
rst_int and rst_cmp from the sequencer (rtl/sequencer.sv), which sits in the digital domain.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| clock frequency | | 1.024 | | MHz |
| input range vin | 0.5 | | 1.3 | V |
| source impedance of vin | | | 1 | kohm |
| reference vrefp, vrefn | | 1.3, 0.5 | | V |
| common mode vcm | | 0.9 | | V |
| source impedance of vcm, vrefp and vrefn, each | | | 50 | ohm |
| decoupling of vcm, vrefp and vrefn, each | 100 | | | pF |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and
ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).

## Performance

| parameter | condition | tt | ss_cold | ff_hot | limit | source and run |
|---|---|---|---|---|---|---|
| SNDR in 4 kHz | 1 kHz, -3 dBFS, 2^18 points | **79.5** | **79.4** | **79.0** | at least 80 dB | model, sndr bench |
| SNDR in 4 kHz | 1 kHz, -6 dBFS | 79.1 | 79.5 | 77.9 | | model, sndr bench |
| SNDR in 4 kHz | 1 kHz, -40 dBFS | 44.9 | 46.2 | 44.3 | | model, sndr bench |
| peak SNDR | over -1 to -40 dBFS | 80.1 at -4 | 80.0 at -5 | 79.0 at -4 | | model, sndr bench |
| model against transistors | 128-bit means at -0.6, +0.1, +0.5 FS | 1.56 | 1.56 | 1.56 | at most 2 % FS | model and extracted, agree bench |
| bitstream mean error | 128 bits at -0.6, +0.1, +0.5 FS | 0.63 | 0.94 | 2.19 | at most 3 % FS | extracted, mod bench |
| active supply current | converting | 34.4 | | | at most 60 uA | extracted, mod bench |
| power-down current | supply, vcm, references and input | 2.1 | 1.3 | 13.2 | at most 200 nA | extracted, pd bench |
| enable to data-valid | en just after a rising clock edge | 9.76 | 9.76 | 9.76 | at most 10 us | extracted, wake bench |
| first-op-amp noise | chopped estimate, input-referred | **12.5** | **10.6** | **14.4** | at most 8 uV (own row) | extracted, sndr bench |
| first-op-amp quiescent current | the op-amp's own supply current, without the bias current that its ib input takes from the bias block (1.01, 0.93 and 1.14 uA, schematic, startup bench) | 8.97 | 7.79 | 10.61 | at most 12 uA | extracted, integ bench |
| first-integrator settling | 0.4 V step to 1 mV, rising and falling, each one step in one chop state, the rising one the first rising step after the reset release | 190, 181 | 132, 227 | 170, 130 | at most 250 ns | extracted, integ bench |
| phase margin | first and second integrator, phase 2 | 72.7, 99.1 | 77.8, 98.9 | 68.4, 99.3 | at least 60 deg | extracted, pm bench |
| offset rejection by chopping | 20 mV behind the input chopper, six cycles | 52.2 | 63.2 | 48.1 | at least 30 dB (own row) | extracted, chop bench |

Bold figures miss their limit. All figures are from the sign-off run of this version
(`signoff run signoff/cumbra.toml`). The model's SNDR rests on the first op-amp's thermal noise
sampled at the end of phase 2 (10.2 to 14.0 uV of the 10.6 to 14.4 uV): with every noise source
off the model reads 82.1, 81.2 and 82.4 dB. The peak over the amplitude sweep reaches 80.1 and
80.0 dB at tt and ss_cold, at -4 and -5 dBFS.

The model and the transistors compare on the agree bench (table above): the mean of 128 decisions
at three DC inputs agrees within one decision at every corner. The transistor tone of this version
(make tone, 4096 decisions at reltol = 1e-4, three corners side by side) did not finish within
2 h 50 min and was stopped, so no transistor SNDR or harmonic of the chopped design is given
here. The model at -3 dBFS over 262144 points:

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| SNDR, model, noise off (dB) | 82.1 | 81.2 | 82.4 | model, sndr bench |
| H3, model with noise (dBc) | -84.0 | -84.5 | -83.7 | model, sndr bench |
| H2, model with noise (dBc) | -101.6 | -87.7 | -99.8 | model, sndr bench |
| ideal loop over 40 draws, same record: SNDR (dB) | 81.5 to 82.7 | 81.5 to 82.7 | 81.5 to 82.7 | model, sndr bench |

H2 at ss_cold most likely comes from the cubic fitted to the first integrator's steps there, where a rising
0.2 V step overshoots by about 40 mV in the steps deck; the transistor tone of the design before
the chopper read -88.7 dBc at ss_cold as well.

![Model output spectrum](model-spectrum.png)

![SNDR against amplitude](sndr-amplitude.png)

## Timing of enable and data-valid

en passes two synchronizing flip-flops, and the sequencer then counts eight cycles with both
integrators held in reset. On the tenth rising edge of clk after en, rst_int falls and dv rises
together. rst_cmp falls one cycle later, so the first decision fed back is a known -1 (dout = 0),
and that is the first valid bit of dout. From then on dout is the previous cycle's decision,
updated on each rising edge of clk. Dropping en or rst_n returns every output to its reset state
at once (dv low, dout low), and the count starts again from zero when both are high.

| event | clock edges after en rises | time at 1.024 MHz |
|---|---|---|
| rst_int falls, dv rises | 10 | 9.76 us |
| rst_cmp falls | 11 | 10.7 us |
| first valid dout | on the edge after dv | |

At data-valid the bias current is within 0.01 % of its final value and both integrators are within
3.9 mV of their reset levels at every corner (extracted, wake bench).

![Wake-up at tt](wake-up.png)

## Power-down

With en low the bias block and both op-amps are off, the clock generator stops in phase 1, and
the sequencer holds both integrators in reset. The analog core then draws 2.1, 1.3 and 13.2 nA
from the supply, common mode, references and input together at tt, ss_cold and ff_hot (extracted,
pd bench). The clock may keep running. Every switch is boosted again from the first full cycle
after en rises, well inside the ten-cycle wake-up, because the switches left closed in phase 1
lose their boost while the core is off.
The chop clock rests straight. During the wake-up's reset cycles it runs crossed in each phase 2,
so that both sides of the input chopper close boosted before the integrators are released.

## Typical application

Drive vin from the microphone preamplifier through at most 1 kohm, centred on vcm. Generate vcm,
vrefp and vrefn with a source impedance of at most 50 ohm and at least 100 pF of decoupling each.
The sampling capacitor (3 pF) draws its charge from them every cycle, and in phase 2 the reference
switch places the source impedance of vrefp or vrefn in the first integrator's feedback path, so a
higher impedance slows the integrator's step. The benches behind this datasheet drive all three
through 50 ohm with 100 pF. Clock the modulator from a 1.024 MHz clock with clean edges, and feed
dout and dv to a sinc or CIC decimator of third order or higher followed by a half-band filter to
8 kHz. Ignore dout while dv is low. To save power between voice frames, take en low; the output is
valid again ten clock cycles after en returns.

## Design detail

The first integrator's op-amp and its step at each corner, from the extracted layout (integ
bench), and its loop gain in the integrator (opamp_loop bench):

![Integrator step](integrator-step.png)

![Op-amp loop gain](opamp-loop.png)

The first op-amp, with its load chopper, is drawn in 90.5 x 106.2 um and passes DRC in KLayout and
Magic and LVS in netgen (`signoff run signoff/opamp.toml`).

![First op-amp layout](opamp-layout.png)

The plots are drawn by doc/plots.py from the runs of `make datasheet`.
