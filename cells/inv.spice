* Input inverter
.subckt inv a y vdd vss
* L of 0.18 um, since five of these sit in the power-down budget at ff_hot
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half the PMOS width for a mid-rail threshold
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.18 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
