Cumbra bias start-up
.include ../cells/bias.spice

* slow supply ramp with en tied high through the ramp
Vramp vdd_ramp 0 pwl(0 0 200u {vdd})
Renramp vdd_ramp en_ramp 1k
Xramp ib1_ramp ib2_ramp en_ramp vdd_ramp 0 bias

* settled supply and an enable edge at 2 us
Vsupply vdd_edge 0 {vdd}
Venable en_src 0 pwl(0 0 2u 0 2.002u {vdd})
Renable en_src en_edge 1k
Xedge ib1_edge ib2_edge en_edge vdd_edge 0 bias

* load each output with the op-amp's input diode
Vm_ramp ib1_ramp d_ramp 0
XMl_ramp d_ramp d_ramp 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMl2_ramp ib2_ramp ib2_ramp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
Vm_edge ib1_edge d_edge 0
XMl_edge d_edge d_edge 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMl2_edge ib2_edge ib2_edge 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

.save i(vm_ramp) i(vm_edge) v(vdd_ramp)

.control
set num_threads=1
tran 50n 240u

* compare both currents once the ramp has ended
meas tran i_ramp avg i(vm_ramp) from=220u to=240u
meas tran i_edge avg i(vm_edge) from=220u to=240u
let ibias_ramp_ua = i_ramp*1e6
let ibias_edge_ua = i_edge*1e6
let ibias_ratio = i_ramp/i_edge
print ibias_ramp_ua ibias_edge_ua ibias_ratio
.endc
.end
