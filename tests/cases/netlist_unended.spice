* a subcircuit whose .ends is missing
.subckt open a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5
