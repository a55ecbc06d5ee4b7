* Integrator op-amp
.subckt opamp inp inn out ib pd c0 c0b c1 c1b vdd vss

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
* The pair's quiescent current is the follower's times the W/L ratio of 4, since all three share gate and source voltages.
* Pair and follower use the same 3/2 finger to keep that ratio across corners. At L = 1 the
* drain-voltage difference between them spread the pair's current 1.64 times from ss_cold to ff_hot.
XMPF d pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMF d gc s vss sky130_fd_pr__nfet_01v8 W=6 L=2 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSH s d sf vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32

* input pair, 2 uA each in weak inversion
* As much of the current budget as ff_hot allows, since the sampled noise falls with gm1 at a given loop bandwidth.
XM1 a inn s vss sky130_fd_pr__nfet_01v8 W=24 L=2 nf=8 ad=6.96 as=6.96 pd=50.32 ps=50.32
XM2 b inp s vss sky130_fd_pr__nfet_01v8 W=24 L=2 nf=8 ad=6.96 as=6.96 pd=50.32 ps=50.32

* mirror loads, short and of low gm/ID
* Chopping takes their flicker out of the band, so they are sized for thermal noise and speed. 0.5 um
* keeps gm/ID near 12 and the mirror pole far out, while the drains stay near 0.5 V at ss_cold,
* where the pair still has 0.27 V and the load chopper's nmos conducts.
XMLA a gl vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMLB b gl vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16

* load chopper
* a is the mirror's diode and b feeds the second stage while c0 is high, the reverse while c1 is
* high, so the signal keeps its sign and the pair's and loads' offsets change sign each cycle.
* Transmission gates, because a and b drop to the common source while slewing, which a pmos alone
* does not pass. The gates to x carry the signal and sit inside the Miller loop, so they are wider.
XSG0N a c0 gl vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSG0P a c0b gl vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSX0N b c0 x vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSX0P b c0b x vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSG1N b c1 gl vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSG1P b c1b gl vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSX1N a c1 x vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSX1P a c1b x vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* push-pull output, 4 uA set by the nmos ratio to the bias diode
* The pmos shares the loads' finger and gate voltage. Cs1 of 3 pF loads the output with about
* 2.7 pF in phase 2, so the stage carries about 40 % more than the pair.
XMPO out x vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XMNO out gn vss vss sky130_fd_pr__nfet_01v8 W=32 L=1 nf=16 ad=9.28 as=9.28 pd=69.12 ps=69.12

* quasi-floating gate of the nmos output
* The triode chain gives a time constant near 0.2 us, so the gate recovers within the wake time.
* The coupling capacitor is about three times the nmos gate, so x drives most of the nmos's gm.
* The L = 20 bin of the slow model has a negative pclm, so the chain uses L = 8 units.
XCB gn x sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
XMR1 ib pdb gr1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2 gr1 pdb gr2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3 gr2 pdb gr3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4 gr3 pdb gr4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR5 gr4 pdb gn vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* miller compensation with nulling resistor
* 0.9 pF sets the loop near 5 MHz at ss_cold (pm, extracted), which settling needs. About 28 kohm puts the zero
* near the output pole and damps the ringing that 21 kohm left on the rising step at ss_cold
* (x1 overshot by 50 mV and rang at 4.5 MHz). With 34 kohm the zero fell below that pole and the
* doublet's tail stretched the ss_cold settling past 290 ns.
XRZ x cz vss sky130_fd_pr__res_high_po_0p35 L=27
XCC cz out sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1

* power-down switch in the shunt's source
* Clamping the shunt's gate instead would let the follower conduct from the common source into that clamp.
XMDS sf pdb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamps
XMDB ib pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN gn pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP pb pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDA a pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDX b pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
