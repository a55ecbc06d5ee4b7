* Chop clock from reset
.include ../cells/clkgen.spice
.include ../cells/bsw.spice
.include ../cells/chopgen.spice

* supplies, metered apart from the loads
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vcm vcm 0 {vcm}

* master clock, first rising edge at 100 ns
.param tclk=976.5625n
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {100n+0.5*tclk} 0 {100n+0.5*tclk+2n} {vdd})
ren en_src en 1k

* Reset falls 2 ns after the fifth rising clock edge, as the sequencer releases it, as p2 falls.
* A second copy is released 20 ns before that edge, late in phase 2, and must swap alike.
vrst rst_src 0 pwl(0 {vdd} {100n+5*tclk+2n} {vdd} {100n+5*tclk+3n} 0)
rrst rst_src rst 1k
vrste rste_src 0 pwl(0 {vdd} {100n+5*tclk-20n} {vdd} {100n+5*tclk-19n} 0)
rrste rste_src rste 1k

Xclk clk en p1 p1b p1d p1db p2 p2b p2d p2db pc vddl 0 clkgen
Xdut p1 p1b p2 p2b rst c0 c0b c1 c1b vdd 0 chopgen
Xearly p1 p1b p2 p2b rste e0 e0b e1 e1b vddl 0 chopgen
Ce0 e0 0 40f
Ce1 e1 0 40f

* loads: the input chopper's four bootstrapped switches and the load chopper's pmos gates
Xl0a vcm g0a c0 c0b vddl 0 bsw
Xl0b vcm g0b c0 c0b vddl 0 bsw
Xl1a vcm g1a c1 c1b vddl 0 bsw
Xl1b vcm g1b c1 c1b vddl 0 bsw
Cg0a g0a 0 0.3p
Cg0b g0b 0 0.3p
Cg1a g1a 0 0.3p
Cg1b g1b 0 0.3p
Cl0b c0b 0 40f
Cl1b c1b 0 40f

.save v(p1) v(p2) v(rst) v(c0) v(c1) v(c0b) v(c1b) v(e0) v(e1) i(vdd)

.control
set num_threads=1
let period = 976.5625e-9
tran 0.1n 12u

* state in reset, in phase 1 and phase 2, and in the first two phases 2 after the release
let mid1_0 = 100e-9 + 4.25*period
let mid2_0 = 100e-9 + 4.75*period
let mid2_1 = 100e-9 + 5.75*period
let mid2_2 = 100e-9 + 6.75*period
meas tran c0_reset_p1 find v(c0) at=$&mid1_0
meas tran c1_reset_p2 find v(c1) at=$&mid2_0
meas tran c0_first find v(c0) at=$&mid2_1
meas tran c1_second find v(c1) at=$&mid2_2
meas tran e0_first find v(e0) at=$&mid2_1
meas tran e1_second find v(e1) at=$&mid2_2

* first swap after the release, and the same for the early copy
let from8 = 100e-9 + 5.75*period
let to8 = 100e-9 + 13.75*period
let half = 0.9
meas tran t_c1_first when v(c1)=$&half rise=1 from=$&from8
meas tran t_e1_first when v(e1)=$&half rise=1 from=$&from8
let first_swap_cycle = (t_c1_first - 100e-9)/period
let early_swap_cycle = (t_e1_first - 100e-9)/period

* break before make around the first two swaps
meas tran t_c0_fall when v(c0)=$&half fall=1 from=$&from8
meas tran t_c1_fall when v(c1)=$&half fall=1 from=$&t_c1_first
meas tran t_c0_rise when v(c0)=$&half rise=1 from=$&t_c1_fall
let gap01_ns = (t_c1_first - t_c0_fall)*1e9
let gap10_ns = (t_c0_rise - t_c1_fall)*1e9

* the swap inside the gap between the fall of p2 and the rise of p1
meas tran t_p2 when v(p2)=$&half fall=1 from=$&from8
meas tran t_p1 when v(p1)=$&half rise=1 from=$&from8
let swap_after_p2_ns = (t_c0_fall - t_p2)*1e9
let swap_before_p1_ns = (t_p1 - t_c1_first)*1e9

* supply current in reset before en, and running
meas tran i_off avg i(vdd) from=20n to=90n
meas tran i_run avg i(vdd) from=$&from8 to=$&to8
let ioff_na = -i_off*1e9
let irun_ua = -i_run*1e6
print c0_reset_p1 c1_reset_p2 c0_first c1_second e0_first e1_second first_swap_cycle early_swap_cycle
print gap01_ns gap10_ns swap_after_p2_ns swap_before_p1_ns ioff_na irun_ua
.endc
.end
