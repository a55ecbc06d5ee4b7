* Beta multiplier bias
.subckt bias ib1 ib2 en vdd vss

* enable inverter
* Long and narrow, since it only drives two clamp gates and must not leak when hot.
XMPI enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS mirror, diode on the degenerated branch
* 4/4 for matching and output resistance at 1 uA; the mirror error is the output current's error.
XMPA pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB nb pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS pair, ratio 1 to 8
* Eight repeated 2/2 units rather than one wide device, so that K = 8 rests on matching.
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2A pb nb nr vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2B pb nb nr vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2C pb nb nr vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2D pb nb nr vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2E pb nb nr vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2F pb nb nr vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2G pb nb nr vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2H pb nb nr vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* degeneration resistor
* Four 37.5 um segments of high-resistance poly, about 54 kohm in all, set 1.0 uA at tt.
XR1 nr r1 vss sky130_fd_pr__res_high_po_0p35 L=37.5
XR2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 L=37.5
XR3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 L=37.5
XR4 r3 vss vss sky130_fd_pr__res_high_po_0p35 L=37.5

* outputs, two mirror units each
* Two units of the diode's size give each op-amp the branch current of 1.0 uA.
XMO1A ib1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1B ib1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2A ib2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2B ib2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamps
* Minimum width, L of 0.5 um against leakage; they only hold the gates at the rails.
XMPD pb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND nb enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up kick
* While en is low the 0.13 pF capacitor is charged to vdd; on an en edge, or on a slow supply ramp
* with en high (the capacitor couples kick to vdd), XMS pulls pb low until nb rises and XMNX
* discharges kick, so the branch draws nothing once started and nothing in power-down.
XMPX kick en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCX kick vdd sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1
XMNX kick nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS pb kick ks vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSE ks en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
Cwpb pb vss 6f
Cwnb nb vss 5f
Cwnr nr vss 3f
Cwkick kick vss 1f
Cwenb enb vss 1f
.ends
