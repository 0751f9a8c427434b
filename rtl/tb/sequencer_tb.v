// ------------------------------------------------------------------------
// sequencer_tb.v : Icarus testbench of the enable sequencer
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    parameter N_PRE   = 5;
    parameter N_BOOST = 3;
    parameter N_READY = 16;

    localparam real PERIOD = 20.0;
    localparam real NEAR   = 0.1;
    localparam real SETTLE = 0.01;

    reg CLK   = 1'b0;
    reg RST_N = 1'b0;
    reg EN    = 1'b0;
    wire PWR_N, PRE, BOOST, READY;

    integer errors      = 0;
    integer checks      = 0;
    integer pre_rises   = 0;
    integer boost_rises = 0;
    integer pre_pulses  = 0;

    real boost_rise_at = 0.0;
    real boost_fall_at = 0.0;
    real pre_fall_at   = 0.0;

    sequencer #(.N_PRE(N_PRE), .N_BOOST(N_BOOST), .N_READY(N_READY)) dut (
        .CLK(CLK), .RST_N(RST_N), .EN(EN),
        .PWR_N(PWR_N), .PRE(PRE), .BOOST(BOOST), .READY(READY)
    );

    // rising edges at 10 ns + k 20 ns
    always #(PERIOD / 2) CLK = ~CLK;

    // pulse edges
    always @(posedge PRE) pre_rises = pre_rises + 1;
    always @(negedge PRE) pre_fall_at = $realtime;

    always @(posedge BOOST) begin
        boost_rises   = boost_rises + 1;
        boost_rise_at = $realtime;
    end
    always @(negedge BOOST) boost_fall_at = $realtime;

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

    task expect_boost_before_pre(input [8*16-1:0] label);
        begin
            checks = checks + 1;
            if (boost_fall_at > pre_fall_at) begin
                $display("FAIL %0s: BOOST fell at %0.3f ns, after PRE at %0.3f ns",
                         label, boost_fall_at, pre_fall_at);
                errors = errors + 1;
            end
        end
    endtask

    // Raises EN at `offset` from a rising edge (negative: before it) and
    // follows BOOST, PRE and READY to their edges, then drops EN between
    // edges.
    task enable_cycle(input real offset, input [8*16-1:0] label);
        real to_first;
        real width;
        begin
            @(posedge CLK);
            if (offset < 0) #(PERIOD + offset);
            else            #(offset);
            to_first = (offset < 0) ? -offset : PERIOD - offset;

            EN = 1'b1;
            pre_pulses = pre_pulses + 1;
            #(SETTLE) expect_outputs(1'b0, 1'b1, 1'b1, 1'b0, {label, ": EN rises"});

            // the first edge that sees EN, then N_BOOST and N_PRE more
            #(to_first - SETTLE + N_BOOST * PERIOD - NEAR / 2);
            expect_outputs(1'b0, 1'b1, 1'b1, 1'b0, {label, ": before BOOST ends"});
            #(NEAR);
            expect_outputs(1'b0, 1'b1, 1'b0, 1'b0, {label, ": after BOOST ends"});
            #((N_PRE - N_BOOST) * PERIOD - NEAR);
            expect_outputs(1'b0, 1'b1, 1'b0, 1'b0, {label, ": before PRE ends"});
            #(NEAR);
            expect_outputs(1'b0, 1'b0, 1'b0, 1'b0, {label, ": after PRE ends"});

            // 60 to 80 ns with the defaults
            width = boost_fall_at - boost_rise_at;
            checks = checks + 1;
            if (width < N_BOOST * PERIOD || width > (N_BOOST + 1) * PERIOD) begin
                $display("FAIL %0s: BOOST lasted %0.3f ns, outside %0.1f to %0.1f ns",
                         label, width, N_BOOST * PERIOD, (N_BOOST + 1) * PERIOD);
                errors = errors + 1;
            end
            expect_boost_before_pre(label);

            #((N_READY - N_PRE) * PERIOD - NEAR);
            expect_outputs(1'b0, 1'b0, 1'b0, 1'b0, {label, ": before READY"});
            #(NEAR);
            expect_outputs(1'b0, 1'b0, 1'b0, 1'b1, {label, ": after READY"});
            #(3 * PERIOD);
            expect_outputs(1'b0, 1'b0, 1'b0, 1'b1, {label, ": READY held"});

            #(PERIOD / 2 - NEAR / 2);
            EN = 1'b0;
            #(SETTLE) expect_outputs(1'b1, 1'b0, 1'b0, 1'b0, {label, ": EN falls"});
            #(3 * PERIOD);
            expect_outputs(1'b1, 1'b0, 1'b0, 1'b0, {label, ": off held"});
        end
    endtask

    // An EN pulse of `width` ns from half a period after an edge, shorter
    // than the pre-charge. BOOST is still high at its end when the pulse
    // is shorter than BOOST as well.
    task short_pulse(input real width, input [8*16-1:0] label);
        reg boost_left;
        begin
            boost_left = width < PERIOD / 2 + N_BOOST * PERIOD;

            @(posedge CLK);
            #(PERIOD / 2);
            EN = 1'b1;
            pre_pulses = pre_pulses + 1;
            #(SETTLE) expect_outputs(1'b0, 1'b1, 1'b1, 1'b0, {label, ": EN rises"});
            #(width - 2 * SETTLE);
            expect_outputs(1'b0, 1'b1, boost_left, 1'b0, {label, ": before pulse ends"});
            #(SETTLE);
            EN = 1'b0;
            #(SETTLE) expect_outputs(1'b1, 1'b0, 1'b0, 1'b0, {label, ": pulse ends"});
            expect_boost_before_pre(label);
            #((N_READY + 2) * PERIOD);
            expect_outputs(1'b1, 1'b0, 1'b0, 1'b0, {label, ": stays off"});
        end
    endtask

    initial begin
        // the short pulse of N_PRE - 2 periods needs N_PRE of 3 or more
        if (N_PRE < 3 || N_READY <= N_PRE)
            $fatal(1, "sequencer_tb needs N_PRE >= 3 and N_READY > N_PRE, got %0d and %0d",
                   N_PRE, N_READY);

        // reset with EN low, then with EN high
        #(SETTLE) expect_outputs(1'b1, 1'b0, 1'b0, 1'b0, "reset, EN low");
        #(3 * PERIOD);
        EN = 1'b1;
        #(SETTLE) expect_outputs(1'b1, 1'b0, 1'b0, 1'b0, "reset, EN high");
        #((N_READY + 2) * PERIOD);
        expect_outputs(1'b1, 1'b0, 1'b0, 1'b0, "reset held over N_READY edges");
        EN = 1'b0;
        #(PERIOD);
        RST_N = 1'b1;
        #(SETTLE) expect_outputs(1'b1, 1'b0, 1'b0, 1'b0, "reset released, EN low");
        #(3 * PERIOD);

        // both phases of EN against the clock, twice, so that a second
        // enable starts from a cleared count
        enable_cycle(-NEAR, "EN before edge");
        enable_cycle(NEAR, "EN after edge");
        enable_cycle(-NEAR, "EN before again");

        // short pulses: within one period, shorter than BOOST, and past
        // BOOST but shorter than PRE
        short_pulse(5.0, "pulse 5 ns");
        short_pulse(N_BOOST * PERIOD, "pulse N_BOOST");
        short_pulse((N_PRE - 2) * PERIOD, "pulse N_PRE-2");
        short_pulse(N_PRE * PERIOD, "pulse N_PRE");

        // reset during PRE and during READY clears at once
        @(posedge CLK);
        #(PERIOD / 2);
        EN = 1'b1;
        pre_pulses = pre_pulses + 1;
        #(2 * PERIOD);
        expect_outputs(1'b0, 1'b1, 2 * PERIOD < PERIOD / 2 + N_BOOST * PERIOD, 1'b0,
                       "before reset during PRE");
        RST_N = 1'b0;
        #(SETTLE) expect_outputs(1'b1, 1'b0, 1'b0, 1'b0, "reset during PRE");
        #(PERIOD);
        RST_N = 1'b1;
        pre_pulses = pre_pulses + 1;
        #(SETTLE) expect_outputs(1'b0, 1'b1, 1'b1, 1'b0, "reset released, EN high");
        #((N_READY + 2) * PERIOD);
        expect_outputs(1'b0, 1'b0, 1'b0, 1'b1, "READY after reset release");
        RST_N = 1'b0;
        #(SETTLE) expect_outputs(1'b1, 1'b0, 1'b0, 1'b0, "reset during READY");
        EN = 1'b0;
        RST_N = 1'b1;
        #(3 * PERIOD);

        checks = checks + 1;
        if (pre_rises !== pre_pulses || boost_rises !== pre_pulses) begin
            $display("FAIL: PRE rose %0d times and BOOST %0d times for %0d enables",
                     pre_rises, boost_rises, pre_pulses);
            errors = errors + 1;
        end

        if (errors != 0)
            $fatal(1, "sequencer_tb N_PRE=%0d N_BOOST=%0d N_READY=%0d: %0d of %0d checks failed",
                   N_PRE, N_BOOST, N_READY, errors, checks);
        $display("sequencer_tb N_PRE=%0d N_BOOST=%0d N_READY=%0d: %0d checks passed",
                 N_PRE, N_BOOST, N_READY, checks);
        $finish;
    end

endmodule
