// Clocked comparator
`timescale 1ns / 1fs

module comparator #(
    parameter real OFFSET = 0.0
) (
    input  logic        clk,
    input  logic        rst,
    input  logic [63:0] in_bits,
    output logic        q
);

    initial q = 1'b0;

    // decide in the gap after phase 1, hold for the cycle
    always @(negedge clk) begin
        if (rst) q <= 1'b0;
        else q <= $bitstoreal(in_bits) > OFFSET;
    end

endmodule
