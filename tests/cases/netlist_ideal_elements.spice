* subcircuits that hold one ideal element of each kind, upper and lower case, some continued
.subckt clean a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5
Cw a vss 5f
.ends

.subckt sources a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5
Vsense a a_amp 0
ibias vdd b
+ 1u
.ends sources

.subckt controlled a b vdd vss
Egain a vss b vss 100
fmirror a vss Vx 1
Vx b vss 0
G1 a vss b vss 1m
Hsense a vss Vx 1k
Bexpr a vss v=v(b)*2
.ends

.subckt xspice a b vdd vss
aand [a b] y gate
.model gate d_and
.ends

.subckt switches a b vdd vss
S1 a b vdd vss ideal_switch
W1 a b Vx ideal_switch
Vx vdd vss 1.8
T1 a vss b vss Z0=50 TD=1n
.ends
