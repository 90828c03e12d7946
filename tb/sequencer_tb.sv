`timescale 1ns / 1ps

module sequencer_tb;

    localparam realtime T = 500.0;
    localparam realtime TOLERANCE = 0.01;
    localparam realtime NEVER = -1.0e9;

    // vector order: pd rst sel1 sel2 cba cbb rstf smp trim valid
    localparam logic [9:0] POWER_DOWN_V = 10'b1100001000;
    localparam logic [9:0] WAKE_V       = 10'b0100001000;
    localparam logic [9:0] C1_RESET_V   = 10'b0110001100;

    logic clk = 1'b0;
    logic rst_n;
    logic en = 1'b0;
    logic range_sel = 1'b0;
    logic pd, rst, sel1, sel2, cba, cbb, rstf, smp, trim, valid, busy;

    int failures = 0;
    real duty = 0.5;
    real duties [3] = '{0.5, 0.4, 0.6};  // the clock's accepted duty range and its middle

    sequencer dut (.*);

    // CLOCK
    // Lines move on both edges, so every T/2 of the schedule is one clock half, and the
    // rules below are held to the shorter half.
    always begin
        #((1.0 - duty) * T) clk = 1'b1;
        #(duty * T) clk = 1'b0;
    end

    function automatic realtime half();
        half = (duty < 0.5 ? duty : 1.0 - duty) * T;
    endfunction

    task automatic fail(string message);
        failures++;
        $display("FAIL %0.1f ns: %s", $realtime, message);
    endtask

    // X AND Z CHECK
    logic [10:0] outputs;
    logic        watch_unknown = 1'b0;

    assign outputs = {pd, rst, sel1, sel2, cba, cbb, rstf, smp, trim, valid, busy};

    always @(outputs or clk)
        if (watch_unknown && $isunknown(outputs))
            fail($sformatf("unknown output %b", outputs));

    // EDGE TIMES
    realtime clock_edge = NEVER;
    realtime rst_rise = NEVER, rst_fall = NEVER;
    realtime sel1_fall = NEVER, sel2_fall = NEVER, cb_fall = NEVER;
    realtime rstf_fall = NEVER, smp_rise = NEVER, smp_fall = NEVER;
    realtime valid_fall = NEVER;

    always @(clk) clock_edge = $realtime;
    always @(posedge rst) rst_rise = $realtime;
    always @(negedge rst) rst_fall = $realtime;
    always @(negedge sel1) sel1_fall = $realtime;
    always @(negedge sel2) sel2_fall = $realtime;
    always @(negedge cba or negedge cbb) cb_fall = $realtime;
    always @(negedge rstf) rstf_fall = $realtime;
    always @(posedge smp) smp_rise = $realtime;
    always @(negedge smp) smp_fall = $realtime;
    always @(negedge valid) valid_fall = $realtime;

    // Checks run TOLERANCE after the edge that triggers them, once every line that moves
    // on that clock edge has moved. Lines forced by rst_n are exempt.
    function automatic logic running();
        running = rst_n === 1'b1 && watch_unknown;
    endfunction

    function automatic logic since(realtime event_time, realtime gap);
        since = $realtime - event_time >= gap - 2 * TOLERANCE;
    endfunction

    // LINES MOVE ON CLOCK EDGES
    logic [9:0] lines;

    assign lines = {pd, rst, sel1, sel2, cba, cbb, rstf, smp, trim, valid};

    always @(lines)
        if (running() && $realtime - clock_edge > TOLERANCE)
            fail($sformatf("lines moved %0.1f ns after a clock edge", $realtime - clock_edge));

    // RULE 1: SAMPLES
    // The C_F reset opens first and the C_V input T/2 after it, and vs does not move for T/2
    // after that. While C_V is connected and C_F is not reset, V_S2 is held until valid has
    // been low for T/2.
    always @(negedge smp) if (running()) begin
        #(TOLERANCE);
        if (rstf === 1'b0 && !since(rstf_fall, half()))
            fail($sformatf("smp opened %0.1f ns after rstf", $realtime - rstf_fall));
    end

    always @(posedge smp) if (running()) begin
        #(TOLERANCE);
        if (rstf === 1'b0 && (sel2 !== 1'b1 || rst !== 1'b0 || cba !== 1'b1))
            fail("smp closed onto a moving vs with C_F out of reset");
    end

    always @({rst, sel1, sel2, cba, cbb}) if (running()) begin
        #(TOLERANCE);
        if (smp === 1'b0 && rstf === 1'b0 && !since(smp_fall, half()))
            fail($sformatf("vs moved %0.1f ns after smp opened", $realtime - smp_fall));
        if (smp === 1'b1 && rstf === 1'b0 && (valid_fall < smp_rise || !since(valid_fall, half())))
            fail("vs moved while V_D was held");
    end

    // RULE 2: FEEDBACK
    // M3 closes T/2 before the electrode switch of the finished phase opens, and C_B returns
    // to vss on the edge that opens it. M3 opens only with an electrode switch closed, C_B
    // at vss and at least 1.5T after C_B's return, so the island has settled.
    always @({pd, rst, sel1, sel2}) if (running()) begin
        #(TOLERANCE);
        if (pd === 1'b0 && rst !== 1'b1 && sel1 !== 1'b1 && sel2 !== 1'b1)
            fail("OTA 1 without feedback");
    end

    always @(negedge sel1 or negedge sel2) if (running()) begin
        #(TOLERANCE);
        if (rst !== 1'b1 || !since(rst_rise, half()))
            fail($sformatf("an electrode switch opened %0.1f ns after M3 closed",
                           $realtime - rst_rise));
    end

    always @(negedge rst) if (running()) begin
        #(TOLERANCE);
        if (sel1 !== 1'b1 && sel2 !== 1'b1) fail("M3 opened with no electrode switch closed");
        if (cba !== 1'b0 || cbb !== 1'b0) fail("M3 opened with C_B off vss");
        if (!since(cb_fall, T + half()))
            fail($sformatf("M3 opened %0.1f ns after C_B returned to vss", $realtime - cb_fall));
    end

    always @(negedge cba or negedge cbb) if (running()) begin
        #(TOLERANCE);
        if (rst !== 1'b1 || !since(rst_rise, half()))
            fail($sformatf("C_B returned to vss %0.1f ns after M3 closed", $realtime - rst_rise));
        if ($realtime - sel1_fall > 2 * TOLERANCE && $realtime - sel2_fall > 2 * TOLERANCE)
            fail("C_B returned to vss on an edge that opened no electrode switch");
    end

    always @(posedge cba or posedge cbb) if (running()) begin
        #(TOLERANCE);
        if (rst !== 1'b0 || !since(rst_fall, half()))
            fail($sformatf("C_B stepped %0.1f ns after M3 opened", $realtime - rst_fall));
    end

    // BREAK BEFORE MAKE
    always @(posedge sel1) if (running()) begin
        #(TOLERANCE);
        if (sel2 !== 1'b0 || !since(sel2_fall, half())) fail("sel1 closed within T/2 of sel2");
    end

    always @(posedge sel2) if (running()) begin
        #(TOLERANCE);
        if (sel1 !== 1'b0 || !since(sel1_fall, half())) fail("sel2 closed within T/2 of sel1");
    end

    // RULE 3: OUTPUT HOLD
    // No line moves while valid is high or in the T/2 after it falls.
    always @({pd, rst, sel1, sel2, cba, cbb, rstf, smp, trim}) if (running()) begin
        #(TOLERANCE);
        if (valid === 1'b1 || !since(valid_fall, half()))
            fail($sformatf("a line moved %0.1f ns after valid fell", $realtime - valid_fall));
    end

    // HALF-CYCLE RUNS
    // Outputs are sampled late in each half cycle and grouped into runs of equal vectors.
    logic [9:0] run_vector [0:511];
    int         run_length [0:511];
    int         run_count = 0;
    logic [9:0] expected_vector [0:511];
    int         expected_length [0:511];
    int         expected_count = 0;
    int         valid_pulses = 0;
    realtime    valid_rise;

    always @(clk) begin
        logic [9:0] sample;
        #(0.8 * half());
        sample = {pd, rst, sel1, sel2, cba, cbb, rstf, smp, trim, valid};
        if (rst_n === 1'b1 && busy !== ~pd) fail("busy is not the inverse of pd");
        if (run_count > 0 && run_vector[run_count - 1] === sample) begin
            run_length[run_count - 1]++;
        end else if (run_count < 512) begin
            run_vector[run_count] = sample;
            run_length[run_count] = 1;
            run_count++;
        end
    end

    always @(posedge valid) begin
        valid_pulses++;
        valid_rise = $realtime;
    end

    task automatic clear_runs();
        run_count = 0;
        expected_count = 0;
        valid_pulses = 0;
    endtask

    // A length of zero matches a run of any length.
    task automatic expect_run(logic [9:0] vector, int halves);
        expected_vector[expected_count] = vector;
        expected_length[expected_count] = halves;
        expected_count++;
    endtask

    // The first half cycle of the next phase keeps every line but M3, which closes.
    task automatic expect_conversion(logic narrow);
        expect_run(10'b0100001100, 1);
        expect_run(C1_RESET_V, 2);
        expect_run(10'b0010001100, 1);
        expect_run({5'b00101, narrow, 4'b1100}, 10);
        expect_run({5'b00101, narrow, 4'b0100}, 1);
        expect_run({5'b00101, narrow, 4'b0000}, 1);
        expect_run({5'b01101, narrow, 4'b0000}, 1);
        expect_run(10'b0100000000, 1);
        expect_run(10'b0101000000, 2);
        expect_run(10'b0001000000, 1);
        expect_run({5'b00011, narrow, 4'b0000}, 10);
        expect_run({5'b00011, narrow, 4'b0110}, 10);
        expect_run({5'b00011, narrow, 4'b0111}, 6);
        expect_run({5'b00011, narrow, 4'b0110}, 2);
        expect_run({5'b01011, narrow, 4'b0110}, 1);
    endtask

    task automatic expect_wake();
        expect_run(POWER_DOWN_V, 0);
        expect_run(WAKE_V, 25);
    endtask

    task automatic compare_runs(string test);
        int errors = 0;
        if (run_count != expected_count) begin
            fail($sformatf("%s: %0d runs seen, %0d expected", test, run_count, expected_count));
            errors++;
        end
        for (int i = 0; i < run_count && i < expected_count; i++)
            if (run_vector[i] !== expected_vector[i] ||
                (expected_length[i] != 0 && run_length[i] != expected_length[i])) begin
                fail($sformatf("%s: run %0d is %b for %0d half cycles, expected %b for %0d", test, i,
                               run_vector[i], run_length[i], expected_vector[i],
                               expected_length[i]));
                errors++;
            end
        if (errors == 0) $display("pass %s", test);
    endtask

    task automatic wait_power_down();
        wait (busy === 1'b1);
        wait (busy === 1'b0);
        repeat (4) @(posedge clk);
        #(0.9 * T);
    endtask

    task automatic check_power_down(string test);
        if ({pd, rst, sel1, sel2, cba, cbb, rstf, smp, trim, valid, busy} !== {POWER_DOWN_V, 1'b0})
            fail($sformatf("%s: outputs %b, not power down", test, outputs));
        else $display("pass %s", test);
    endtask

    // TESTS
    initial begin
        realtime en_rise;

        foreach (duties[pass]) begin
            duty = duties[pass];
            range_sel = 1'b0;
            $display("clock duty %0.0f%%", 100.0 * duty);

            // reset from power-up
            #1 rst_n = 1'b0;
            #1 watch_unknown = 1'b1;
            check_power_down("reset asserted");
            repeat (3) @(posedge clk);
            #(0.3 * T) rst_n = 1'b1;
            repeat (4) @(posedge clk);
            check_power_down("reset released");

            // 2T pulse on en
            clear_runs();
            #137 en = 1'b1;
            en_rise = $realtime;
            #(2 * T) en = 1'b0;
            wait_power_down();
            expect_wake();
            expect_conversion(1'b0);
            expect_run(POWER_DOWN_V, 0);
            compare_runs("2T pulse");
            if (valid_pulses != 1) fail($sformatf("2T pulse gave %0d conversions", valid_pulses));
            $display("enable to valid = %0.1f ns, to end of hold = %0.1f ns",
                     valid_rise - en_rise, valid_rise + 4 * T - en_rise);
            if (valid_rise + 4 * T - en_rise > 40 * T)
                fail("first output later than 40 cycles after en");

            // en dropped when valid rises
            clear_runs();
            #211 en = 1'b1;
            @(posedge valid) #20 en = 1'b0;
            wait_power_down();
            expect_wake();
            expect_conversion(1'b0);
            expect_run(POWER_DOWN_V, 0);
            compare_runs("en dropped at valid");
            if (valid_pulses != 1) fail($sformatf("en dropped at valid gave %0d conversions", valid_pulses));

            // en held, range changed inside each conversion
            clear_runs();
            range_sel = 1'b1;
            #53 en = 1'b1;
            @(posedge cba) #(3 * T) range_sel = 1'b0;
            @(posedge valid);
            @(posedge cba) #(3 * T) range_sel = 1'b1;
            @(posedge valid);
            @(posedge sel2) range_sel = 1'b0;
            @(posedge valid) #20 en = 1'b0;
            wait_power_down();
            expect_wake();
            expect_conversion(1'b1);
            expect_conversion(1'b0);
            expect_conversion(1'b1);
            expect_run(POWER_DOWN_V, 0);
            compare_runs("en held, range per conversion");
            if (valid_pulses != 3) fail($sformatf("en held gave %0d conversions, not 3", valid_pulses));

            // rst_n asserted in C1 integrate, then a narrow conversion after its release
            clear_runs();
            range_sel = 1'b1;
            en = 1'b1;
            @(posedge sel1) #(2.3 * T) rst_n = 1'b0;
            #1 check_power_down("rst_n in conversion");
            en = 1'b0;
            repeat (2) @(posedge clk);
            #(0.6 * T) rst_n = 1'b1;
            repeat (6) @(posedge clk);
            check_power_down("power down after rst_n");
            clear_runs();
            en = 1'b1;
            #(2 * T) en = 1'b0;
            wait_power_down();
            expect_wake();
            expect_conversion(1'b1);
            expect_run(POWER_DOWN_V, 0);
            compare_runs("conversion after rst_n");
        end

        // sign-off judges the count; only a bench that cannot finish exits non-zero
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #3ms;
        fail("timeout");
        $display("failures = %0d", failures);
        $fatal(1, "sequencer bench timed out");
    end

endmodule
