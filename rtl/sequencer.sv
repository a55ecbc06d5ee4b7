// Cumbra wake-up sequencer

module sequencer #(
    parameter int unsigned WAKE_CYCLES = 8
) (
    input  logic rst_n,
    input  logic en,
    input  logic clk,
    input  logic q,
    output logic rst_int,
    output logic rst_cmp,
    output logic dv,
    output logic dout
);

    localparam int unsigned COUNT_BITS = $clog2(WAKE_CYCLES + 1);

    logic clear_n;
    logic enable_meta, enable_sync;
    logic [COUNT_BITS-1:0] count;
    logic running, comparing;

    // en low clears everything, as the power-on reset does
    assign clear_n = rst_n & en;

    // synchronize the release of en
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end
    end

    // count the wake cycles, then release the integrators
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            count   <= '0;
            running <= 1'b0;
        end else if (enable_sync && !running) begin
            if (count == COUNT_BITS'(WAKE_CYCLES - 1)) running <= 1'b1;
            else count <= count + 1'b1;
        end
    end

    // release the comparator one cycle after the integrators, so that the first feedback is a known -1
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) comparing <= 1'b0;
        else comparing <= running;
    end

    // retime the decision
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) dout <= 1'b0;
        else dout <= running & q;
    end

    assign rst_int = ~running;
    assign rst_cmp = ~comparing;
    assign dv      = running;

endmodule
