// ------------------------------------------------------------------------
// one_flop.v : a set flop with an asynchronous clear, for d_cosim
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module one_flop (
    input  wire CLR_N,
    input  wire FORCE_HIGH,
    input  wire FORCE_LOW,
    output wire Q
);

    reg q = 1'b1;

    always @(negedge CLR_N)
        q <= 1'b0;

    // the same start-up drive as benches/sequencer_cosim.v
    assign Q = FORCE_HIGH | (~FORCE_LOW & q);

endmodule
