// Cumbra modulator model
`timescale 1ns / 1fs

module cumbra_model #(
    // first integrator
    parameter real CS1 = 1.5e-12,
    parameter real CI1 = 6.0e-12,
    parameter real CP1 = 0.13e-12,
    parameter real ERROR1_0 = 0.0,
    parameter real ERROR1_1 = -1.0e-4,
    parameter real ERROR1_2 = 0.0,
    parameter real ERROR1_3 = 0.0,
    parameter real ERROR1_CROSSED_0 = 0.0,
    parameter real ERROR1_CROSSED_1 = -1.0e-4,
    parameter real ERROR1_CROSSED_2 = 0.0,
    parameter real ERROR1_CROSSED_3 = 0.0,
    parameter real SLEW1_RISE = 10.0e6,
    parameter real SLEW1_FALL = 10.0e6,
    parameter real TAU1_RISE = 20.0e-9,
    parameter real TAU1_FALL = 20.0e-9,
    parameter real X1_POWER_DOWN = 0.0,
    parameter real X1_RESET = 0.0,
    parameter real X1_RELEASE = 0.0,
    parameter real OPAMP1_NOISE = 0.0,

    // second integrator
    parameter real CS2A = 0.25e-12,
    parameter real CS2B = 0.125e-12,
    parameter real CI2 = 0.5e-12,
    parameter real CP2 = 0.1e-12,
    parameter real ERROR2_0 = 0.0,
    parameter real ERROR2_1 = -1.0e-4,
    parameter real ERROR2_2 = 0.0,
    parameter real ERROR2_3 = 0.0,
    parameter real SLEW2_RISE = 10.0e6,
    parameter real SLEW2_FALL = 10.0e6,
    parameter real TAU2_RISE = 20.0e-9,
    parameter real TAU2_FALL = 20.0e-9,
    parameter real X2_POWER_DOWN = 0.0,
    parameter real X2_RESET = 0.0,
    parameter real X2_RELEASE = 0.0,

    // comparator, references, clock, bias and temperature
    parameter real OFFSET = 0.0,
    parameter real V_HIGH = 0.4,
    parameter real V_LOW = -0.4,
    parameter real T_PERIOD = 976.5625e-9,
    parameter real T_SETTLE = 470.0e-9,
    parameter real BIAS_BAND = 0.0,
    parameter real BIAS_TAU = 100.0e-9,
    parameter real BIAS_SIGN = -1.0,
    parameter real KT = 4.14e-21,
    parameter integer SEED = 1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        noise_on,
    input  logic [63:0] vin_bits,
    output logic        dv,
    output logic        dout,
    output logic [63:0] x1_bits,
    output logic [63:0] x2_bits
);

    logic rst_int, rst_cmp, q;
    logic [63:0] bias_bits;
    real t_enable, bias;

    // Bias current over its final value. It leaves the 10 % band BIAS_BAND after the enable edge,
    // from above or below as BIAS_SIGN says, and settles from there with BIAS_TAU.
    initial begin
        t_enable = 0.0;
        bias_bits = $realtobits(0.0);
    end
    always @(posedge en) t_enable = $realtime * 1.0e-9;
    always @(negedge clk) begin
        if (!en) bias = 0.0;
        else bias = 1.0 + BIAS_SIGN * 0.1 * $exp(-($realtime * 1.0e-9 - t_enable - BIAS_BAND) / BIAS_TAU);
        if (bias < 0.0) bias = 0.0;
        bias_bits <= $realtobits(bias);
    end

    sequencer u_sequencer (
        .rst_n  (rst_n),
        .en     (en),
        .clk    (clk),
        .q      (q),
        .rst_int(rst_int),
        .rst_cmp(rst_cmp),
        .dv     (dv),
        .dout   (dout)
    );

    integrator #(
        .CS_SIGNAL(CS1), .CS_DAC(0.0), .SHARED(1'b1), .CI(CI1), .CP(CP1),
        .ERROR_0(ERROR1_0), .ERROR_1(ERROR1_1), .ERROR_2(ERROR1_2), .ERROR_3(ERROR1_3),
        .CHOPPED(1'b1), .ERROR_CROSSED_0(ERROR1_CROSSED_0), .ERROR_CROSSED_1(ERROR1_CROSSED_1),
        .ERROR_CROSSED_2(ERROR1_CROSSED_2), .ERROR_CROSSED_3(ERROR1_CROSSED_3),
        .V_HIGH(V_HIGH), .V_LOW(V_LOW),
        .SLEW_RISE(SLEW1_RISE), .SLEW_FALL(SLEW1_FALL), .TAU_RISE(TAU1_RISE), .TAU_FALL(TAU1_FALL),
        .T_SETTLE(T_SETTLE), .T_PERIOD(T_PERIOD),
        .X_POWER_DOWN(X1_POWER_DOWN), .X_RESET(X1_RESET), .X_RELEASE(X1_RELEASE),
        .KT(KT), .OPAMP_NOISE(OPAMP1_NOISE), .SEED(SEED)
    ) u_integrator1 (
        .clk(clk), .en(en), .rst(rst_int), .q(q), .noise_on(noise_on),
        .signal_bits(vin_bits), .bias_bits(bias_bits), .out_bits(x1_bits)
    );

    integrator #(
        .CS_SIGNAL(CS2A), .CS_DAC(CS2B), .SHARED(1'b0), .CI(CI2), .CP(CP2),
        .ERROR_0(ERROR2_0), .ERROR_1(ERROR2_1), .ERROR_2(ERROR2_2), .ERROR_3(ERROR2_3),
        .CHOPPED(1'b0),
        .V_HIGH(V_HIGH), .V_LOW(V_LOW),
        .SLEW_RISE(SLEW2_RISE), .SLEW_FALL(SLEW2_FALL), .TAU_RISE(TAU2_RISE), .TAU_FALL(TAU2_FALL),
        .T_SETTLE(T_SETTLE), .T_PERIOD(T_PERIOD),
        .X_POWER_DOWN(X2_POWER_DOWN), .X_RESET(X2_RESET), .X_RELEASE(X2_RELEASE),
        .KT(KT), .OPAMP_NOISE(0.0), .SEED(SEED + 7919)
    ) u_integrator2 (
        .clk(clk), .en(en), .rst(rst_int), .q(q), .noise_on(noise_on),
        .signal_bits(x1_bits), .bias_bits(bias_bits), .out_bits(x2_bits)
    );

    comparator #(.OFFSET(OFFSET)) u_comparator (
        .clk(clk), .rst(rst_cmp), .in_bits(x2_bits), .q(q)
    );

endmodule
