* StrongARM comparator with reset latch
.subckt comparator inp inn clk rst q qb vdd vss

* Every PMOS that is off while rst is high is 0.25 um long, since a 0.15 um PMOS leaks
* tens of nA per um at ff and 85 C.

* reset complement
XrstbP rstb rst vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XrstbN rstb rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold the latch clock low while rst is high, so the latch stays precharged and draws nothing.
* The clk device sits at the bottom of the stack, where it moves no charge from vdd in reset.
XcknP1 clkn clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XcknP2 clkn rstb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XcknN1 clkn rstb ckn_mid vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XcknN2 ckn_mid clk vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* internal clock, drives the tail and four precharge gates
XckP clock clkn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XckN clock clkn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail
* Weak and long, so the pair integrates for about 2 ns and the kick it puts on inp through a
* 2 kohm source has decayed before the latch decides. A strong tail decided in 0.3 ns and read
* the kick as a 2 to 4 mV offset.
XMtail tail clock vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair
* Small, because offset is not critical here and a small gate keeps the kickback into x2 low.
XMinp xp inp tail vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinn xn inn tail vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled NMOS
XMcnp outp outn xp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcnn outn outp xn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled PMOS
* 0.18 um long, since the loser's device is off with the full supply across it for half a period.
XMcpp outp outn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcpn outn outp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge
XMpop outp clock vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpon outn clock vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpxp xp clock vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpxn xn clock vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters
* They load both latch outputs alike in every state, where the latch gates alone would
* load them differently with q and give the comparator a memory.
XspP setp outp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XspN setp outp vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XsnP setn outn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XsnN setn outn vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* NOR latch, set by setp (inp above inn), q forced low by rst
XqP1 q_mid1 rst vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XqP2 q_mid2 qb q_mid1 vdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XqP3 q setn q_mid2 vdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XqN1 q rst vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XqN2 q qb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XqN3 q setn vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XqbP1 qb_mid q vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XqbP2 qb setp qb_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XqbN1 qb q vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XqbN2 qb setp vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* estimated wire loads
Cwoutp outp vss 1.5f
Cwoutn outn vss 1.5f
Cwxp xp vss 1f
Cwxn xn vss 1f
Cwtail tail vss 1f
Cwclock clock vss 2f
Cwsetp setp vss 1f
Cwsetn setn vss 1f
Cwq q vss 2f
Cwqb qb vss 2f
.ends
