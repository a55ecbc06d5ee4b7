* extracted op-amp with renumbered devices
.subckt opamp inp inn out ib pd c0 c0b c1 c1b vdd vss
X0 vss pd pdb vss sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.5
X4 s inn a vss sky130_fd_pr__nfet_01v8 ad=0.42 pd=3.28 as=0.42 ps=3.28 w=3 l=2
X6 b inp s vss sky130_fd_pr__nfet_01v8 ad=0.42 pd=3.28 as=0.42 ps=3.28 w=3 l=2
X9 vdd gl a vdd sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=1 l=0.5
X11 b gl vdd vdd sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=1 l=0.5
.ends
