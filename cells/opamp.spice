* Integrator op-amp
.subckt opamp inp inn out ib pd vdd vss

* power-down inverter
XMPI pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias diode, 1 uA in four fingers of 0.25 uA
* Every nmos mirrored from it is built of 2 um fingers, so that all sit in one width bin of the models.
XMNB ib ib vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32

* pmos bias branch, 0.25 uA, one finger of the diode
XMNP pb ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-mode detector
* The caps move the follower's gate at once on either edge, and the pseudo-resistors only hold its DC level.
XCCP gc inp sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCCN gc inn sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XMRP1 inp mp mp mp sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRP2 gc mp mp mp sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN1 inn mn mn mn sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN2 gc mn mn mn sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* flipped voltage follower, 0.5 uA in the follower, twice the pmos bias branch
* The pair's quiescent current is the follower's times the W/L ratio of 3.5, since all three share gate and source voltages.
* Pair and follower use the same 3 um finger to keep that ratio across corners.
XMPF d pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMF d gc s vss sky130_fd_pr__nfet_01v8 W=6 L=2 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSH s d sf vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32

* input pair, 1.75 uA each in weak inversion
XM1 a inn s vss sky130_fd_pr__nfet_01v8 W=21 L=2 nf=7 ad=6.09 as=6.09 pd=44.03 ps=44.03
XM2 x inp s vss sky130_fd_pr__nfet_01v8 W=21 L=2 nf=7 ad=6.09 as=6.09 pd=44.03 ps=44.03

* mirror loads, long for low gm and flicker
XMLA a a vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLB x a vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* push-pull output, 2.75 uA set by the nmos ratio to the bias diode
XMPO out x vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMNO out gn vss vss sky130_fd_pr__nfet_01v8 W=22 L=1 nf=11 ad=6.38 as=6.38 pd=50.38 ps=50.38

* quasi-floating gate of the nmos output
* The triode chain gives a time constant near 0.2 us, so the gate recovers within the wake time.
* The L = 20 bin of the slow model has a negative pclm, so the chain uses L = 8 units.
XCB gn x sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XMR1 ib pdb gr1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2 gr1 pdb gr2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3 gr2 pdb gr3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4 gr3 pdb gr4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR5 gr4 pdb gn vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* miller compensation with nulling resistor
* About 33 kohm puts the zero near the output pole. It leaves 64 degrees at ff_hot with the wiring that the layout adds, where 25 kohm left 58.
XRZ x cz vss sky130_fd_pr__res_high_po_0p35 L=32
XCC cz out sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1

* power-down switch in the shunt's source
* Clamping the shunt's gate instead would let the follower conduct from the common source into that clamp.
XMDS sf pdb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamps
XMDB ib pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN gn pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP pb pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDA a pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDX x pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
