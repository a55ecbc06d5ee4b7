// Sequencer wrapper for d_cosim

// vlnggen orders ports by name, so the wrapper keeps one input vector and one output vector.
// d_cosim lists a vector's bits from the most significant down.
module sequencer_cosim (
    input  logic [3:0] digital_in,
    output logic [3:0] digital_out
);

    sequencer #(.WAKE_CYCLES(8)) core (
        .rst_n  (digital_in[3]),
        .en     (digital_in[2]),
        .clk    (digital_in[1]),
        .q      (digital_in[0]),
        .rst_int(digital_out[3]),
        .rst_cmp(digital_out[2]),
        .dv     (digital_out[1]),
        .dout   (digital_out[0])
    );

endmodule
