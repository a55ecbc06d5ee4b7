* Beta multiplier and VGS bias
.subckt bias ib1 ib2 en vdd vss

* enable inverter
* Long and narrow, since it only drives clamp gates and must not leak when hot.
XMPI enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS mirror, diode on the degenerated branch
* 4/4 for matching and output resistance at 0.5 uA; every PMOS below repeats this unit.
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
* Four 37.5 um segments of high-resistance poly, about 150 kohm in all, set 0.5 uA at tt.
XR1 nr r1 vss sky130_fd_pr__res_high_po_0p35 L=37.5
XR2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 L=37.5
XR3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 L=37.5
XR4 r3 vss vss sky130_fd_pr__res_high_po_0p35 L=37.5

* sensing device bias, one PTAT unit
* The VGS loop needs no start-up of its own, since once pb conducts XMPS lifts cd and turns XMGB on.
XMPS cd pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VGS over poly loop
* XMGS is held in weak inversion (32 fingers of 2/1 at 0.5 uA), where its VGS falls fastest with
* temperature. XMPR drives its gate until va carries that VGS, so 0.5 uA flows in the poly below.
XMGS cd va vss vss sky130_fd_pr__nfet_01v8 W=64 L=1 nf=32 ad=18.56 as=18.56 pd=146.56 ps=146.56
XMPC pc pc vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR va pc vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loop gain and compensation
* XMGB is long and narrow, so its low gm puts the crossing near 1 MHz with 0.5 pF of Miller
* capacitance, below the pole that the 1 Mohm and the wide XMGS gate make at va.
XMGB pc cd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCM cd va sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1

* sensing resistor
* Eight 107 um segments, about 1.07 Mohm at tt.
XRG1 va g1 vss sky130_fd_pr__res_high_po_0p35 L=107
XRG2 g1 g2 vss sky130_fd_pr__res_high_po_0p35 L=107
XRG3 g2 g3 vss sky130_fd_pr__res_high_po_0p35 L=107
XRG4 g3 g4 vss sky130_fd_pr__res_high_po_0p35 L=107
XRG5 g4 g5 vss sky130_fd_pr__res_high_po_0p35 L=107
XRG6 g5 g6 vss sky130_fd_pr__res_high_po_0p35 L=107
XRG7 g6 g7 vss sky130_fd_pr__res_high_po_0p35 L=107
XRG8 g7 vss vss sky130_fd_pr__res_high_po_0p35 L=107

* first op-amp, one PTAT unit and one VGS unit
* The PTAT unit rises and the VGS unit falls with temperature. In equal parts at tt they give
* ib1(ff_hot)/ib1(ss_cold) of 1.23, near the spread of T times the MIM capacitance.
XMO1A ib1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1B ib1 pc vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second op-amp, two PTAT units
XMO2A ib2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2B ib2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamps
* Minimum width, L of 0.5 um against leakage. They hold both loops' gates at the rails.
XMPD pb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND nb enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDC pc en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNDC cd enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
Cwpb pb vss 8f
Cwnb nb vss 5f
Cwnr nr vss 3f
Cwpc pc vss 6f
Cwcd cd vss 3f
Cwva va vss 8f
Cwkick kick vss 1f
Cwenb enb vss 2f
.ends
