// ------------------------------------------------------------------------
// sequencer.v : enable sequencer of the wake-up LNA
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer #(
    parameter N_PRE   = 5,
    parameter N_BOOST = 3,
    parameter N_READY = 16
) (
    input  wire CLK,
    input  wire RST_N,
    input  wire EN,
    output wire PWR_N,
    output wire PRE,
    output wire BOOST,
    output wire READY
);

    // Icarus takes a single string in an elaboration task, so the message
    // carries no values.
    if (N_BOOST < 1 || N_BOOST >= N_PRE) begin : refused
        $fatal(1, "sequencer: N_BOOST must lie from 1 to N_PRE - 1");
    end

    localparam WIDTH = $clog2(N_READY + 1);

    // EN low clears the count at once, so a falling EN ends PRE, BOOST and
    // READY without waiting for CLK. EN is asynchronous to CLK: an edge
    // that comes within the flops' recovery time either sees EN or leaves
    // it to the next edge, and both outcomes lie in the two phases the
    // enable bench runs.
    wire clear_n = RST_N & EN;

    reg             seen;
    reg [WIDTH-1:0] edges;
    reg             boost_done;
    reg             pre_done;
    reg             ready_q;

    // edge count
    always @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            seen       <= 1'b0;
            edges      <= {WIDTH{1'b0}};
            boost_done <= 1'b0;
            pre_done   <= 1'b0;
            ready_q    <= 1'b0;
        end else if (!seen) begin
            seen <= 1'b1;
        end else if (edges != N_READY[WIDTH-1:0]) begin
            edges <= edges + 1'b1;
            if (edges + 1'b1 == N_BOOST[WIDTH-1:0])
                boost_done <= 1'b1;
            if (edges + 1'b1 == N_PRE[WIDTH-1:0])
                pre_done <= 1'b1;
            if (edges + 1'b1 == N_READY[WIDTH-1:0])
                ready_q <= 1'b1;
        end
    end

    // The flops start unknown until the first edge under reset, so each
    // output is gated with clear_n as well. BOOST is gated with PRE, so it
    // cannot outlast the pre-charge.
    assign PWR_N = ~clear_n;
    assign PRE   = clear_n & ~pre_done;
    assign BOOST = PRE & ~boost_done;
    assign READY = clear_n & ready_q;

endmodule
