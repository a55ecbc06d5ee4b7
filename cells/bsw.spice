* Bootstrapped switch
.subckt bsw a b on onb vdd vss w=2

* The gate g rides one supply above a while closed. The boost follows a and draws its charge from
* a, so a goes on the side where that charge does no harm.
* Every device keeps at most vdd across its oxide. Only the n+ junctions on g and the n-wells on t
* carry more than vdd, all reverse-biased.

* main switch, body at vss so that no junction is forward-biased over 0.5 to 1.3 V
* The default 2 um gives R_on under 1 kohm at 1.3 V and ss_cold, where body effect raises its
* threshold most. Use a narrower one where its turn-off charge lands on a driven node.
XMsw a g b vss sky130_fd_pr__nfet_01v8 W={w} L=0.15 nf=1 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* boost capacitor, about eight times the gate load on g and t
XCb t c sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1

* recharge to vdd while open
* Long PMOS, since it sits with near zero Vgs while closed and its leakage drains the boost.
XMt t g vdd t sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Long, because its leakage while closed is drawn from a.
XMc c onb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* closed: c follows a, t connects to g
XMca a g c vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The t-to-g PMOS is 0.25 um long, because at 0.15 um it leaked about 100 nA at ff_hot with vdd
* across it whenever the switch was open. Its slower discharge of t at turn-off also keeps c from
* dipping below vss, which put 1.67 V across Mc at ss_cold.
XMtg g x t t sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate of the t-to-g PMOS: vdd while open, c while closed
* The on-gated NMOS starts the turn-on, and the g-gated one holds x at c when a is high.
* The pull-up is long, because its leakage while closed reaches a through c.
XMx1 x on vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMx2 x on c vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMx3 x g c vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMx4 x g t t sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* turn-off: g discharges into the clock line itself
* Its gate at vdd leaves it off while on is high, so it sees only a across it while g is boosted.
XMk g vdd on vss sky130_fd_pr__nfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
Cwg g vss 2f
Cwt t vss 1f
Cwc c vss 1f
Cwx x vss 1f
.ends
