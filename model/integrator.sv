// Switched-capacitor integrator
`timescale 1ns / 1fs

module integrator #(
    parameter real CS_SIGNAL = 1.5e-12,
    parameter real CS_DAC = 0.0,
    parameter bit SHARED = 1'b1,
    parameter real CI = 6.0e-12,
    parameter real CP = 0.1e-12,
    parameter real ERROR_0 = 0.0,
    parameter real ERROR_1 = -1.0e-4,
    parameter real ERROR_2 = 0.0,
    parameter real ERROR_3 = 0.0,
    parameter bit CHOPPED = 1'b0,
    parameter real ERROR_CROSSED_0 = 0.0,
    parameter real ERROR_CROSSED_1 = -1.0e-4,
    parameter real ERROR_CROSSED_2 = 0.0,
    parameter real ERROR_CROSSED_3 = 0.0,
    parameter real V_HIGH = 0.4,
    parameter real V_LOW = -0.4,
    parameter real SLEW_RISE = 10.0e6,
    parameter real SLEW_FALL = 10.0e6,
    parameter real TAU_RISE = 20.0e-9,
    parameter real TAU_FALL = 20.0e-9,
    parameter real T_SETTLE = 470.0e-9,
    parameter real T_PERIOD = 976.5625e-9,
    parameter real X_POWER_DOWN = 0.0,
    parameter real X_RESET = 0.0,
    parameter real X_RELEASE = 0.0,
    parameter real KT = 4.14e-21,
    parameter real OPAMP_NOISE = 0.0,
    parameter integer SEED = 1
) (
    input  logic        clk,
    input  logic        en,
    input  logic        rst,
    input  logic        q,
    input  logic        noise_on,
    input  logic [63:0] signal_bits,
    input  logic [63:0] bias_bits,
    output logic [63:0] out_bits
);

    localparam real CS_TOTAL = SHARED ? CS_SIGNAL : CS_SIGNAL + CS_DAC;
    localparam real C_ISLAND = CI + CP + CS_TOTAL;

    real x, x_old, x_target, w, v, v_dac, bottom, bias, step, error, charge;
    logic resetting, crossed;
    logic [63:0] signal_held;
    integer seed;

    // summing node against vcm at output level x, from the op-amp's static error in its chop state
    function automatic real summing_node(input real level, input logic in_crossed);
        if (in_crossed)
            return ERROR_CROSSED_0 + level * (ERROR_CROSSED_1 + level * (ERROR_CROSSED_2 + level * ERROR_CROSSED_3));
        return ERROR_0 + level * (ERROR_1 + level * (ERROR_2 + level * ERROR_3));
    endfunction

    // standard normal draw with 1e-6 resolution
    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // error left after slewing at slew and settling with tau for time t
    function automatic real settle_error(input real size, input real slew, input real tau, input real t);
        real magnitude, knee, t_slew, sign;
        sign = size < 0.0 ? -1.0 : 1.0;
        magnitude = sign * size;
        knee = slew * tau;
        if (magnitude <= knee) return size * $exp(-t / tau);
        t_slew = (magnitude - knee) / slew;
        if (t_slew >= t) return sign * (magnitude - slew * t);
        return sign * knee * $exp(-(t - t_slew) / tau);
    endfunction

    initial begin
        seed = SEED;
        x = X_POWER_DOWN;
        resetting = 1'b1;
        crossed = 1'b0;
        out_bits = $realtobits(x);
    end

    // the signal as the bottom-plate switch opens at the end of phase 1
    always @(negedge clk) signal_held <= signal_bits;

    // Both phases are settled here, at the end of phase 2. An op-amp with no bias current holds.
    always @(posedge clk) begin
        bias = $bitstoreal(bias_bits);
        if (!en) begin
            x = X_POWER_DOWN;
            resetting = 1'b1;
            crossed = 1'b0;
        end else if (rst) begin
            // follow the op-amp towards its reset level, as fast as its bias allows
            if (bias > 0.0) begin
                step = X_RESET - x;
                x = X_RESET - settle_error(step, (step > 0 ? SLEW_RISE : SLEW_FALL) * bias,
                                           (step > 0 ? TAU_RISE : TAU_FALL) / bias, T_PERIOD);
            end
            resetting = 1'b1;
            crossed = 1'b0;
        end else if (bias > 0.0) begin
            // the reset switch's release moves the output before the first phase 2
            if (resetting) x = x + X_RELEASE - X_RESET;
            resetting = 1'b0;

            // Add kT/C and op-amp noise to the sampled levels. The op-amp's draw is white with its
            // in-band power, since chopping leaves its flicker near f_s/2.
            w = $bitstoreal(signal_held);
            v = q ? V_HIGH : V_LOW;
            v_dac = v;
            if (noise_on) begin
                w = w + $sqrt(2.0 * KT / CS_SIGNAL) * normal() + OPAMP_NOISE * normal();
                if (!SHARED) v_dac = v + $sqrt(2.0 * KT / CS_DAC) * normal();
            end
            bottom = SHARED ? v_dac : 0.0;

            // charge on the summing node's island, solved for the output with the op-amp's static error
            x_old = x;
            charge = CI * x_old - (CI + CP) * summing_node(x_old, crossed) + CS_SIGNAL * (w - bottom)
                     - (SHARED ? 0.0 : CS_DAC * v_dac);
            x_target = x_old;
            repeat (4) x_target = (charge + C_ISLAND * summing_node(x_target, crossed)) / CI;

            // slewing and settling in phase 2; phase 1 recovers all but the sampling capacitors' share
            step = x_target - x_old;
            error = settle_error(step, (step > 0 ? SLEW_RISE : SLEW_FALL) * bias,
                                 (step > 0 ? TAU_RISE : TAU_FALL) / bias, T_SETTLE);
            x = x_target - error * CS_TOTAL / C_ISLAND;

            // Swap the chopper as phase 2 ends. The island keeps its charge, so the output moves by the
            // change of the summing node's level, and phase 1 settles that small step.
            if (CHOPPED) begin
                charge = CI * x - (CI + CP) * summing_node(x, crossed);
                crossed = !crossed;
                repeat (4) x = (charge + (CI + CP) * summing_node(x, crossed)) / CI;
            end
        end
        out_bits <= $realtobits(x);
    end

endmodule
