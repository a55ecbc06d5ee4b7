// Sequencer testbench around the modulator model
`timescale 1ns / 1fs

module sequencer_tb;

    localparam real PERIOD_NS = 976.5625;
    localparam int WAKE_EDGES = 10;

    logic clk = 1'b0;
    logic rst_n;
    logic en;
    logic dv, dout;
    logic [63:0] vin_bits, x1_bits, x2_bits;

    int failures = 0;
    int edges_since_enable = 0;
    int checked_decisions = 0;
    logic checking_retime = 1'b0;
    logic q_before, dv_before;

    cumbra_model u_model (
        .clk(clk), .rst_n(rst_n), .en(en), .noise_on(1'b0), .vin_bits(vin_bits),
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

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    // rising edges since en rose
    always @(posedge clk) if (en) edges_since_enable++;
    always @(posedge en) edges_since_enable = 0;

    // dout carries the previous cycle's decision while dv is high
    always @(posedge clk) begin
        q_before = u_model.q;
        dv_before = dv;
        #1;
        if (checking_retime && dv_before) begin
            checked_decisions++;
            if (dout !== q_before) fail($sformatf("dout %b after a decision of %b", dout, q_before));
        end else if (checking_retime && dout !== 1'b0) begin
            fail("dout high before data valid");
        end
    end

    // rst_int and dv change together
    wire rst_int = u_model.rst_int;
    always @(rst_int) begin
        #0.001;
        if (rst_int !== ~dv) fail("rst_int and dv did not change on the same edge");
    end

    // everything held in reset
    task automatic expect_reset(input string when);
        if (u_model.rst_int !== 1'b1 || u_model.rst_cmp !== 1'b1 || dv !== 1'b0 || dout !== 1'b0)
            fail($sformatf("%s: rst_int %b rst_cmp %b dv %b dout %b", when,
                           u_model.rst_int, u_model.rst_cmp, dv, dout));
    endtask

    // enable just after a rising edge, then check the wake count and the release order
    task automatic wake(input string when);
        @(posedge clk);
        #5 en = 1'b1;
        @(posedge dv);
        if (edges_since_enable != WAKE_EDGES)
            fail($sformatf("%s: dv rose on rising edge %0d after en, not %0d", when,
                           edges_since_enable, WAKE_EDGES));
        #1;
        if (u_model.rst_int !== 1'b0) fail($sformatf("%s: rst_int still high with dv", when));
        if (u_model.rst_cmp !== 1'b1) fail($sformatf("%s: rst_cmp released with rst_int", when));
        @(posedge clk);
        #1;
        if (u_model.rst_cmp !== 1'b0) fail($sformatf("%s: rst_cmp not released one cycle after rst_int", when));
    endtask

    // run for a number of cycles
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    initial begin
        vin_bits = $realtobits(0.1);

        // power-on reset with en low
        #10 rst_n = 1'b0;
        en = 1'b0;
        #10 expect_reset("power-on reset");
        #300 rst_n = 1'b1;
        cycles(2);
        expect_reset("en low");

        // first wake-up and a conversion
        wake("first wake-up");
        checking_retime = 1'b1;
        cycles(64);

        // en dropped mid-conversion clears at once
        @(posedge clk);
        #300 en = 1'b0;
        #1;
        checking_retime = 1'b0;
        expect_reset("en dropped mid-conversion");
        cycles(3);
        expect_reset("en held low");

        // en dropped mid-wake, then a full wake count again
        @(posedge clk);
        #5 en = 1'b1;
        cycles(5);
        #300 en = 1'b0;
        #1;
        expect_reset("en dropped mid-wake");
        if (dv !== 1'b0) fail("dv rose during a wake-up cut short");
        cycles(2);
        wake("wake-up after en dropped");
        checking_retime = 1'b1;
        vin_bits = $realtobits(-0.15);
        cycles(64);

        // rst_n during a conversion clears at once, and the wake count restarts on its release
        @(posedge clk);
        #300 rst_n = 1'b0;
        #1;
        checking_retime = 1'b0;
        expect_reset("rst_n during a conversion");
        cycles(3);
        expect_reset("rst_n held low");
        #100 rst_n = 1'b1;
        edges_since_enable = 0;
        @(posedge dv);
        if (edges_since_enable != WAKE_EDGES)
            fail($sformatf("after rst_n: dv rose on rising edge %0d, not %0d", edges_since_enable, WAKE_EDGES));
        checking_retime = 1'b1;
        cycles(32);

        if (checked_decisions < 150) fail($sformatf("only %0d decisions checked", checked_decisions));
        $display("decisions_checked = %0d", checked_decisions);
        $display("failures = %0d", failures);
        $finish;
    end

    // a stalled bench fails
    initial begin
        #400000;
        $display("FAIL: the bench did not finish");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
