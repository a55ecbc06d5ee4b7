* op-amp with its pair, loads and one unchopped device, as a schematic and as an extraction
.subckt opamp inp inn out ib pd c0 c0b c1 c1b vdd vss
XM1 a inn s vss sky130_fd_pr__nfet_01v8 W=24 L=2 nf=8
XM2 b inp s vss sky130_fd_pr__nfet_01v8 W=24 L=2 nf=8
XMLA a gl vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=2
XMLB b gl vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=2
XMNP pb ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XCC cz out sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
.ends
.subckt opamp2 inp inn out ib pd vdd vss
XM1 a inn s vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4
.ends
