* Cumbra integrators

* First integrator: Cs1 shared by the input and the DAC
.subckt integrator1 vin vcm vrefp vrefn q out p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ib pd vdd vss
Xnet vin vcm vrefp vrefn q inn out p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss integrator1_net
Xchopgen p1 p1b p2 p2b rst c0 c0b c1 c1b vdd vss chopgen
Xchop vcm inn gp gn c0 c0b c1 c1b vdd vss chopper
Xamp gp gn out ib pd c0 c0b c1 c1b vdd vss opamp
.ends

* First integrator from Cs1's bottom plate on, which the integ bench drives directly
.subckt integrator1_core bot vcm out p1 p1b p2 p2b rst rstb ib pd vdd vss
Xsum bot vcm inn out p1 p1b p2 p2b rst rstb vdd vss integrator1_sum
Xchopgen p1 p1b p2 p2b rst c0 c0b c1 c1b vdd vss chopgen
Xchop vcm inn gp gn c0 c0b c1 c1b vdd vss chopper
Xamp gp gn out ib pd c0 c0b c1 c1b vdd vss opamp
.ends

* First integrator's network, without the op-amp
.subckt integrator1_net vin vcm vrefp vrefn q inn out p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss

* bottom plate: vin in phase 1, reference in phase 2
* Bootstrapped, since vin and the references span 0.5 to 1.3 V. Twice the default width, for the
* 3 pF of Cs1.
Xsin vin bot p1d p1db vdd vss bsw w=4
Xref vrefp vrefn q p2d bot vdd vss refsw
Cwbot bot vss 25f

Xsum bot vcm inn out p1 p1b p2 p2b rst rstb vdd vss integrator1_sum
.ends

* Cs1 and Ci1 with their top-plate and reset switches
.subckt integrator1_sum bot vcm inn out p1 p1b p2 p2b rst rstb vdd vss

* sampling capacitor, two 1.5 pF units with their top plates on the summing side
* 3 pF keeps kT/C at 5.1 uV in band at 85 C, which leaves the op-amp 8 uV of the noise budget.
XCs1a top bot sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
XCs1b top bot sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1

* integrating capacitor, eight units, so that a1 = 1/4 rests on matching
XCi1a inn out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
XCi1b inn out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
XCi1c inn out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
XCi1d inn out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
XCi1e inn out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
XCi1f inn out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
XCi1g inn out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1
XCi1h inn out sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25 MF=1

* top plate: vcm in phase 1, summing node in phase 2
* Bootstrapped, since the kick at the start of phase 2 would forward-bias a vcm well here.
Xstop1 vcm top p1 p1b vdd vss bsw w=4
Xstop2 top inn p2 p2b vdd vss bsw w=4

* Xstop2's boost follows the top plate and draws charge from the summing node, an input offset of
* a few millivolts. Cx returns it, since p2 rises while the top plate is on the summing node and
* falls mostly after Xstop2 has opened, when vcm clears the plate in phase 1.
XCx top p2 sky130_fd_pr__cap_mim_m3_1 W=2.83 L=2.83 MF=1

* reset across Ci, a T of transmission gates
* The output kicks 0.5 to 0.6 V past either rail at the start of phase 2, which turns on a gate held at
* the rail: a single gate across Ci1 leaked 0.2 pC off the summing node at ss, 1.62 V, 85 C.
* While open, the middle node sits on vcm, so the inner gates see only the summing node's smaller
* kick against vcm. Twelve gates on each side clear the 12 pF of Ci1 with a time constant near
* 0.6 us at ss_cold.
Xsro1 out rmid rst rstb vdd vss tgate
Xsro2 out rmid rst rstb vdd vss tgate
Xsro3 out rmid rst rstb vdd vss tgate
Xsro4 out rmid rst rstb vdd vss tgate
Xsro5 out rmid rst rstb vdd vss tgate
Xsro6 out rmid rst rstb vdd vss tgate
Xsro7 out rmid rst rstb vdd vss tgate
Xsro8 out rmid rst rstb vdd vss tgate
Xsro9 out rmid rst rstb vdd vss tgate
Xsro10 out rmid rst rstb vdd vss tgate
Xsro11 out rmid rst rstb vdd vss tgate
Xsro12 out rmid rst rstb vdd vss tgate
Xsri1 rmid inn rst rstb vdd vss tgate
Xsri2 rmid inn rst rstb vdd vss tgate
Xsri3 rmid inn rst rstb vdd vss tgate
Xsri4 rmid inn rst rstb vdd vss tgate
Xsri5 rmid inn rst rstb vdd vss tgate
Xsri6 rmid inn rst rstb vdd vss tgate
Xsri7 rmid inn rst rstb vdd vss tgate
Xsri8 rmid inn rst rstb vdd vss tgate
Xsri9 rmid inn rst rstb vdd vss tgate
Xsri10 rmid inn rst rstb vdd vss tgate
Xsri11 rmid inn rst rstb vdd vss tgate
Xsri12 rmid inn rst rstb vdd vss tgate
Xsrmid vcm rmid rstb rst vdd vss tgate

* estimated wire loads
Cwtop top vss 20f
Cwinn inn vss 15f
Cwout out vss 30f
Cwrmid rmid vss 15f
.ends

* Second integrator: Cs2a samples x1, Cs2b carries the DAC alone
.subckt integrator2 x1 vcm vrefp vrefn q out p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ib pd vdd vss
Xnet x1 vcm vrefp vrefn q inn out p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss integrator2_net
Xamp vcm inn out ib pd vdd vss opamp2
.ends

* Second integrator's network, without the op-amp
.subckt integrator2_net x1 vcm vrefp vrefn q inn out p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss

* capacitors in 0.125 pF units: Cs2a two, Cs2b one, Ci2 four
XCs2a1 top bota sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1
XCs2a2 top bota sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1
XCs2b top botb sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1
XCi2a inn out sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1
XCi2b inn out sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1
XCi2c inn out sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1
XCi2d inn out sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1

* Cs2a bottom plate: x1 in phase 1, vcm in phase 2
* Bootstrapped, because x1 swings 0.6 to 1.2 V. Both boosts follow the plate, so that their
* turn-off draws nothing from x1 or vcm. Xsxa is of minimum width, because its turn-off charge
* dips x1 in the gap before phase 2, and its 4.4 kohm at ss_cold still settles Cs2a in about 1 ns.
Xsxa bota x1 p1d p1db vdd vss bsw w=0.42
Xsva bota vcm p2d p2db vdd vss bsw

* Cs2b bottom plate: vcm in phase 1, reference in phase 2
* Bootstrapped, because the plate sits at 0.5 or 1.3 V in phase 2. Its boost follows the plate.
Xsvb botb vcm p1d p1db vdd vss bsw
Xref vrefp vrefn q p2d botb vdd vss refsw

* shared top plate: vcm in phase 1, summing node in phase 2
Xstop1 top vcm p1 p1b vcm vdd vss sw
Xstop2 top inn p2 p2b vcm vdd vss sw

* reset across Ci
Xsrst out inn rst rstb vcm vdd vss sw

* estimated wire loads
Cwtop top vss 5f
Cwbota bota vss 5f
Cwbotb botb vss 5f
Cwinn inn vss 8f
Cwout out vss 15f
.ends
