* Switch for nodes near vcm
.subckt sw a b on onb vcm vdd vss

* Both wells sit at vcm, so a terminal at 0.5 or 1.3 V forward-biases its junction by 0.4 V, which
* passes hundreds of nA from vcm at ff_hot. The input and DAC-plate switches see such levels.

* NMOS in an isolated p-well tied to vcm
* At 0.9 V and a 1.62 V supply its gate has 0.72 V, which is near threshold when cold, so it must be wide.
XMN a on b vcm sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* PMOS in an n-well tied to vcm
* It carries 0.95 to 1.3 V, where the NMOS is off, and its channel charge offsets the NMOS one near vcm.
XMP a onb b vcm sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends
