* Modulator harness

* supply and bench references, each through its source impedance
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 50
Cvcm vcm 0 100p
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 50
Crefp vrefp 0 100p
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 50
Crefn vrefn 0 100p

* master clock, 1.024 MHz with 1 ns edges, first rising edge at 100 ns
.param tclk=976.5625n
Vclock clk_src 0 pulse(0 {vdd} 100n 1n 1n {tclk/2-1n} {tclk})
Rclock clk_src clk 50

* power-on reset, released at 0.3 us
Vreset rst_n_src 0 pwl(0 0 300n 0 302n {vdd})
Rreset rst_n_src rst_n 1k

* sequencer, co-simulated through Verilator
* XSPICE cuts trtol to 1 when bridges are present, which triples the time points; xtrtol restores 7.
.options klu xtrtol=7
Abridge_in [rst_n en clk q] [rst_n_d en_d clk_d q_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/3} in_high={2*vdd/3} rise_delay=0.5n fall_delay=0.5n
Asequencer [rst_n_d en_d clk_d q_d] [rst_int_d rst_cmp_d dv_d dout_d] sequencer_model
.model sequencer_model d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so"
Abridge_out [rst_int_d rst_cmp_d dv_d dout_d] [rst_int rst_cmp dv dout] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n input_load=1f
Cwdv dv 0 5f
Cwdout dout 0 5f
