* Clock generator
.subckt clkgen clk en p1 p1b p1d p1db p2 p2b p2d p2db pc vdd vss

* Logic PMOS are at least 0.25 um long, because a 0.15 um PMOS leaks about 57 nA/um at
* ff and 85 C and half the outputs rest with their PMOS off. The master's pass devices
* are short, since they never hold a voltage across them at rest.

* enable complement
XenbP enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XenbN enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Sample en on the rising clock edge, so the gate below changes only while clk is high.
* Both cells are written through pass devices on clk itself, which leaves no clock inverter
* toggling in power-down.

* master cell, written through PMOS while clk is low
* Its NMOS are long so that the PMOS pass devices win the write.
XmasterPassP master clk en vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XmasterPassN masterb clk enb vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XmasterP1 master masterb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XmasterN1 master masterb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XmasterP2 masterb master vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XmasterN2 masterb master vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master buffers
XmbufP mbuf masterb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XmbufN mbuf masterb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XmbufbP mbufb master vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XmbufbN mbufb master vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave cell, written through NMOS while clk is high
* Its PMOS are long so that the NMOS pass devices win the write.
XslavePass1 slave clk mbuf vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XslavePass2 slaveb clk mbufb vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XslaveP1 slave slaveb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XslaveN1 slave slaveb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XslaveP2 slaveb slave vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XslaveN2 slaveb slave vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clock gate: phase-2 request is clk low with en sampled high
* With en low the NMOS on slaveb holds the output low and clk moves only gate charge.
XgateP1 gate_mid slaveb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XgateP2 request2 clk gate_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XgateN1 request2 clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XgateN2 request2 slaveb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase-1 request
Xreq1P request1 request2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreq1N request1 request2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Delay p2d on its way back, because its fall delay alone leaves less than 3 ns
* between p2 and p1 at ff and 85 C.
Xfb1P p2d_fbn p2d vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfb1N p2d_fbn p2d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfb2P p2d_fb p2d_fbn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfb2N p2d_fb p2d_fbn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 1 starts once p2d has fallen
Xa1P1 a1_mid p2d_fb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa1P2 a1 request2 a1_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa1N1 a1 request2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa1N2 a1 p2d_fb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 2 may start once p1d has fallen
Xa2P1 a2_mid p1d vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa2P2 a2 request1 a2_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa2N1 a2 request1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa2N2 a2 p1d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* p1d fall delay, RC about 55 kohm and 55 fF
Xd1drvP d1_drv a1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd1drvN d1_drv a1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1 d1_drv d1_rc vss sky130_fd_pr__res_high_po_0p35 L=53
XC1 d1_rc vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
* The receiver sees a slow ramp, so it is long to limit its crowbar current.
Xd1rxP d1_late d1_rc vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xd1rxN d1_late d1_rc vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* p1d logic: rises with a1, falls with its delayed copy
Xo1P1 o1_mid d1_late vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xo1P2 o1 a1 o1_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xo1N1 o1 a1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo1N2 o1 d1_late vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* p1 predriver, one stage like the NOR above so that p1 and p1d rise together
Xu1P u1 a1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu1N u1 a1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* p2 rise delay, the comparator's decision window, RC about 104 kohm and 55 fF
* It leaves 1 ns after a 1 mV decision at ff_hot with mismatch, where 78 kohm left 0.99 ns.
Xdcdrv1P dc_drv a2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdcdrv1N dc_drv a2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRc dc_drv dc_rc vss sky130_fd_pr__res_high_po_0p35 L=100
XCc dc_rc vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
Xdcrx1P dc_late dc_rc vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdcrx1N dc_late dc_rc vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* p2 logic: rises with the delayed copy of a2, falls with a2
Xnb2P1 b2n a2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnb2P2 b2n dc_late vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnb2N1 b2n a2 nb2_mid vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnb2N2 nb2_mid dc_late vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb2P b2 b2n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb2N b2 b2n vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* p2d fall delay, RC about 60 kohm and 55 fF
Xd2drvP d2_drv b2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd2drvN d2_drv b2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2 d2_drv d2_rc vss sky130_fd_pr__res_high_po_0p35 L=57
XC2 d2_rc vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
Xd2rxP d2_late d2_rc vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xd2rxN d2_late d2_rc vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* p2d logic
Xo2P1 o2_mid d2_late vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xo2P2 o2 b2 o2_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xo2N1 o2 b2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo2N2 o2 d2_late vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* p2 predriver, matching the NOR in the p2d path
Xu2P u2 b2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu2N u2 b2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* complement predrivers
Xv1P v1 u1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xv1N v1 u1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xw1P w1 o1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xw1N w1 o1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv2P v2 u2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xv2N v2 u2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xw2P w2 o2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xw2N w2 o2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output drivers
* Sized for the switch gates plus 20 fF of wire, about 0.1 to 0.2 pF each, with edges near 1 ns.
Xp1P p1 u1 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.25 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp1N p1 u1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1bP p1b v1 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.25 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp1bN p1b v1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1dP p1d o1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.25 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp1dN p1d o1 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp1dbP p1db w1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.25 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp1dbN p1db w1 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp2P p2 u2 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.25 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp2N p2 u2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2bP p2b v2 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.25 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp2bN p2b v2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2dP p2d o2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp2dN p2d o2 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp2dbP p2db w2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp2dbN p2db w2 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* comparator clock, two stages after a2
XpcaP pc_pre a2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XpcaN pc_pre a2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XpcP pc pc_pre vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XpcN pc pc_pre vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* estimated wire loads
Cwrequest1 request1 vss 2f
Cwrequest2 request2 vss 2f
Cwo1 o1 vss 2f
Cwo2 o2 vss 2f
Cwd1_rc d1_rc vss 1f
Cwd2_rc d2_rc vss 1f
Cwdc_rc dc_rc vss 1f
Cwpc_pre pc_pre vss 1f
.ends
