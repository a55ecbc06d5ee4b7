* Reference switch
.subckt refsw vrefp vrefn q p2d out vdd vss

* Logic PMOS are 0.25 um long, since a 0.15 um PMOS leaks tens of nA per um at ff and 85 C.

* decision complement
XqbP qb q vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XqbN qb q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Each side closes only once the other side's own gate node is off, which gives
* break-before-make even when q moves while p2d is high.

* vrefp side, active low, drives the PMOS switch gate directly
XgpP1 gpb p2d vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XgpP2 gpb q vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XgpP3 gpb noff vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XgpN1 gpb p2d gp_mid1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XgpN2 gp_mid1 q gp_mid2 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XgpN3 gp_mid2 noff vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* vrefn side, enabled while the PMOS gate is high
XgnP1 gnb p2d vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XgnP2 gnb qb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XgnP3 gnb gpb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XgnN1 gnb p2d gn_mid1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XgnN2 gn_mid1 qb gn_mid2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XgnN3 gn_mid2 gpb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS switch gate driver
XgnDrvP gn gnb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XgnDrvN gn gnb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS switch off, taken from its gate node
XnoffP noff gn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XnoffN noff gn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switches
* The PMOS passes 1.3 V with 1.3 V of gate drive at ss, -40 C and needs 12 um for 1.5 kohm.
* The NMOS passes 0.5 V with 1.1 V of gate drive there.
XSwP out gpb vrefp vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSwN out gn vrefn vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
Cwgpb gpb vss 3f
Cwgn gn vss 2f
Cwgnb gnb vss 1f
Cwnoff noff vss 1f
Cwqb qb vss 1f
.ends
