// Sequencer reset test
`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD_NS = 976.5625;

    logic clk = 1'b0;
    logic rst_n;
    logic en;
    logic q;
    logic rst_int, rst_cmp, dv, dout;
    int unknown_outputs = 0;
    int samples = 0;

    // every flop starts unknown, as Icarus leaves it
    sequencer u_sequencer (
        .rst_n(rst_n), .en(en), .clk(clk), .q(q),
        .rst_int(rst_int), .rst_cmp(rst_cmp), .dv(dv), .dout(dout)
    );

    initial begin
        #100;
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    // count samples with an unknown output once rst_n has been applied
    task automatic sample(input string when);
        samples++;
        if ((^{rst_int, rst_cmp, dv, dout}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN at %0.1f ns (%s): rst_int %b rst_cmp %b dv %b dout %b",
                     $realtime, when, rst_int, rst_cmp, dv, dout);
        end
    endtask

    initial begin
        // apply rst_n with en and q unknown as well
        en = 1'bx;
        q = 1'bx;
        #10 rst_n = 1'b0;
        #40;
        sample("rst_n low, en and q unknown");
        repeat (2) begin
            @(negedge clk);
            sample("rst_n low, clocked");
        end

        // release with en high and a toggling decision, through the wake-up into conversion
        en = 1'b1;
        q = 1'b0;
        #200 rst_n = 1'b1;
        repeat (20) begin
            @(negedge clk);
            q = ~q;
            #1 sample("after release");
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
