* Input chopper of the first op-amp
.subckt chopper a b ya yb c0 c0b c1 c1b vdd vss

* Straight while c0 is high, crossed while c1 is high, and c0 and c1 never overlap.
* Bootstrapped, because the summing node kicks beyond the rails at the start of phase 2, which
* would forward-bias a vcm well. Each boost follows its outer terminal.
Xs0a a ya c0 c0b vdd vss bsw
Xs0b b yb c0 c0b vdd vss bsw
Xs1a a yb c1 c1b vdd vss bsw
Xs1b b ya c1 c1b vdd vss bsw

* keepers beside each switch
* A bootstrapped switch held closed since power-up has no boost, and at ss_cold it then leaves the
* op-amp's inputs without a DC path. Minimum transmission gates hold them at DC. They also lower
* the switches' resistance a little, and removing them raised the sampled noise by 0.3 %.
XK0aN a c0 ya vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK0aP a c0b ya vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK0bN b c0 yb vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK0bP b c0b yb vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1aN a c1 yb vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1aP a c1b yb vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1bN b c1 ya vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1bP b c1b ya vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
Cwya ya vss 5f
Cwyb yb vss 5f
.ends
