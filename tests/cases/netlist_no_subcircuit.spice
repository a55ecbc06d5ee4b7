* two bare devices and no subcircuit
XM1 a b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5
Cw a vss 5f
