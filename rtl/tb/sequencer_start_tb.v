// ------------------------------------------------------------------------
// sequencer_start_tb.v : sequencer started with no reset edge
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_start_tb;

    parameter N_PRE   = 5;
    parameter N_BOOST = 3;
    parameter N_READY = 16;

    localparam real PERIOD = 20.0;
    localparam real NEAR   = 0.1;
    localparam real SETTLE = 0.01;

    // EN low and RST_N high from the first instant, with no edge of either
    // before EN rises, as the enable bench ran without a reset pulse
    reg CLK   = 1'b0;
    reg RST_N = 1'b1;
    reg EN    = 1'b0;
    wire PWR_N, PRE, BOOST, READY;

    integer errors = 0;
    integer checks = 0;

    sequencer #(.N_PRE(N_PRE), .N_BOOST(N_BOOST), .N_READY(N_READY)) dut (
        .CLK(CLK), .RST_N(RST_N), .EN(EN),
        .PWR_N(PWR_N), .PRE(PRE), .BOOST(BOOST), .READY(READY)
    );

    // rising edges at 10 ns + k 20 ns
    always #(PERIOD / 2) CLK = ~CLK;

    task expect_outputs(input pwr_n, input pre, input boost, input ready, input [8*48-1:0] what);
        begin
            checks = checks + 1;
            if (PWR_N !== pwr_n || PRE !== pre || BOOST !== boost || READY !== ready) begin
                $display("FAIL at %0.3f ns, %0s: PWR_N PRE BOOST READY = %b %b %b %b, expected %b %b %b %b",
                         $realtime, what, PWR_N, PRE, BOOST, READY, pwr_n, pre, boost, ready);
                errors = errors + 1;
            end
        end
    endtask

    initial begin
        if (N_READY <= N_PRE)
            $fatal(1, "sequencer_start_tb needs N_READY > N_PRE, got %0d and %0d",
                   N_PRE, N_READY);

        // four edges with EN low, then EN half a period after the last
        #(SETTLE) expect_outputs(1'b1, 1'b0, 1'b0, 1'b0, "start, EN low");
        #(3.5 * PERIOD + PERIOD / 2 - SETTLE);
        expect_outputs(1'b1, 1'b0, 1'b0, 1'b0, "before EN");
        EN = 1'b1;
        #(SETTLE) expect_outputs(1'b0, 1'b1, 1'b1, 1'b0, "EN rises");

        // the first edge that sees EN comes half a period later
        #(PERIOD / 2 - SETTLE + N_BOOST * PERIOD - NEAR / 2);
        expect_outputs(1'b0, 1'b1, 1'b1, 1'b0, "before BOOST ends");
        #(NEAR);
        expect_outputs(1'b0, 1'b1, 1'b0, 1'b0, "after BOOST ends");
        #((N_PRE - N_BOOST) * PERIOD - NEAR);
        expect_outputs(1'b0, 1'b1, 1'b0, 1'b0, "before PRE ends");
        #(NEAR);
        expect_outputs(1'b0, 1'b0, 1'b0, 1'b0, "after PRE ends");
        #((N_READY - N_PRE) * PERIOD - NEAR);
        expect_outputs(1'b0, 1'b0, 1'b0, 1'b0, "before READY");
        #(NEAR);
        expect_outputs(1'b0, 1'b0, 1'b0, 1'b1, "after READY");

        if (errors != 0)
            $fatal(1, "sequencer_start_tb N_PRE=%0d N_BOOST=%0d N_READY=%0d: %0d of %0d checks failed",
                   N_PRE, N_BOOST, N_READY, errors, checks);
        $display("sequencer_start_tb N_PRE=%0d N_BOOST=%0d N_READY=%0d: %0d checks passed",
                 N_PRE, N_BOOST, N_READY, checks);
        $finish;
    end

endmodule
