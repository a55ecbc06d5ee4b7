// Cumbra model testbench
`timescale 1ns / 1fs

module cumbra_model_tb;

    `include "model_params.svh"

    localparam real PERIOD_NS = 976.5625;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic noise_on;
    logic dv, dout;
    logic [63:0] vin_bits, x1_bits, x2_bits;

    real amplitude, offset, tone_hz, vin, t_enable;
    integer decisions, noise, count, file, sample;
    reg [8*256-1:0] path;

    cumbra_model #(`MODEL_PARAMETERS) u_model (
        .clk(clk), .rst_n(rst_n), .en(en), .noise_on(noise_on), .vin_bits(vin_bits),
        .dv(dv), .dout(dout), .x1_bits(x1_bits), .x2_bits(x2_bits)
    );

    // master clock, first rising edge at 100 ns
    initial begin
        #100;
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    // input for the coming sampling instant, set a quarter period into phase 1
    always @(posedge clk) begin
        #(PERIOD_NS / 4);
        vin = offset + amplitude * $sin(2.0 * 3.14159265358979 * tone_hz * sample * PERIOD_NS * 1.0e-9);
        vin_bits = $realtobits(vin);
        sample = sample + 1;
    end

    initial begin
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
        if (!$value$plusargs("tone=%f", tone_hz)) tone_hz = 1000.0;
        if (!$value$plusargs("decisions=%d", decisions)) decisions = 65536;
        if (!$value$plusargs("noise=%d", noise)) noise = 1;
        if (!$value$plusargs("bits=%s", path)) path = "model.bits";
        noise_on = noise != 0;
        sample = 0;
        vin_bits = $realtobits(offset);

        // power-on reset, then enable just after the second rising edge
        #300 rst_n = 1'b1;
        @(posedge clk);
        #5 en = 1'b1;
        t_enable = $realtime;

        // wake-up
        @(posedge dv);
        $display("t_valid_us = %.4f", ($realtime - t_enable) * 1.0e-3);
        $display("x1_dv_mv = %.4f", $bitstoreal(x1_bits) * 1.0e3);
        $display("x2_dv_mv = %.4f", $bitstoreal(x2_bits) * 1.0e3);

        // decisions after dv, the first of them the forced 0, in the SNDR module's record format
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("error: cannot write %0s", path);
            $finish;
        end
        $fwrite(file, "cumbra-bits fs=%g n=%0d\n", 1.0e9 / PERIOD_NS, decisions);
        count = 0;
        while (count < decisions) begin
            @(posedge clk);
            #1;
            $fwrite(file, "%0d", dout);
            count = count + 1;
            if (count % 64 == 0 || count == decisions) $fwrite(file, "\n");
        end
        $fclose(file);
        $display("decisions = %0d", count);
        $finish;
    end

endmodule
