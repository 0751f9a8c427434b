// ------------------------------------------------------------------------
// sequencer_cosim.v : sequencer as the enable bench co-simulates it
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_cosim (
    input  wire CLK,
    input  wire RST_N,
    input  wire EN,
    input  wire FORCE_HIGH,
    input  wire FORCE_LOW,
    output wire PWR_N,
    output wire PRE,
    output wire BOOST,
    output wire READY
);

    wire pwr_n;
    wire pre;
    wire boost;
    wire ready;

    sequencer core (
        .CLK   (CLK),
        .RST_N (RST_N),
        .EN    (EN),
        .PWR_N (pwr_n),
        .PRE   (pre),
        .BOOST (boost),
        .READY (ready)
    );

    // d_cosim compares each new output with event memory that nothing has
    // written yet, and drops the change when the two agree. Every output is
    // therefore driven high, then low, before the bench reads it, so that
    // the memory holds a value that was really sent.
    assign PWR_N = FORCE_HIGH | (~FORCE_LOW & pwr_n);
    assign PRE   = FORCE_HIGH | (~FORCE_LOW & pre);
    assign BOOST = FORCE_HIGH | (~FORCE_LOW & boost);
    assign READY = FORCE_HIGH | (~FORCE_LOW & ready);

endmodule
