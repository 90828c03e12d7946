`timescale 1ns / 1ps

module sequencer_tb;

    localparam realtime T = 500.0;
    localparam realtime EDGE_TOLERANCE = 0.01;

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

    sequencer dut (.*);

    always #(T / 2) clk = ~clk;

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

    // EDGE TIMING
    realtime last_posedge = -1.0e9;
    realtime last_fall [0:7];
    logic [7:0] switch_state;

    assign switch_state = {rst, sel1, sel2, cba, cbb, rstf, smp, trim};

    initial foreach (last_fall[i]) last_fall[i] = -1.0e9;

    always @(posedge clk) last_posedge = $realtime;

    // Switch outputs close T/2 after a clock edge and open on it. Edges forced by
    // rst_n are exempt.
    for (genvar i = 0; i < 8; i++) begin : edge_check
        always @(switch_state[i]) begin
            if (switch_state[i] === 1'b1 && rst_n === 1'b1) begin
                if ($realtime - last_posedge < T / 2 - EDGE_TOLERANCE)
                    fail($sformatf("switch %0d closed %0.1f ns after the clock edge", 7 - i,
                                   $realtime - last_posedge));
            end else if (switch_state[i] === 1'b0) begin
                last_fall[i] = $realtime;
                if (rst_n === 1'b1 && $realtime - last_posedge > EDGE_TOLERANCE)
                    fail($sformatf("switch %0d opened %0.1f ns after the clock edge", 7 - i,
                                   $realtime - last_posedge));
            end
        end
    end

    task automatic check_break(string make, int index, string name);
        realtime gap = $realtime - last_fall[index];
        if (switch_state[index] !== 1'b0)
            fail($sformatf("%s closed while %s is closed", make, name));
        else if (gap < T && gap < T / 2 - EDGE_TOLERANCE)
            fail($sformatf("%s closed %0.1f ns after %s opened", make, gap, name));
    endtask

    // NON-OVERLAP
    always @(posedge cba) if (rst_n === 1'b1) check_break("cba", 7, "rst");
    always @(posedge cbb) if (rst_n === 1'b1) check_break("cbb", 7, "rst");
    always @(posedge sel1) if (rst_n === 1'b1) check_break("sel1", 5, "sel2");
    always @(posedge sel2) if (rst_n === 1'b1) check_break("sel2", 6, "sel1");

    always @(posedge rst) if (rst_n === 1'b1) begin
        realtime smp_gap, rstf_gap;
        smp_gap = $realtime - last_fall[1];
        rstf_gap = $realtime - last_fall[2];
        if (smp_gap < T / 2 - EDGE_TOLERANCE || rstf_gap < T / 2 - EDGE_TOLERANCE)
            fail($sformatf("rst closed %0.1f ns after smp and %0.1f ns after rstf opened",
                           smp_gap, rstf_gap));
    end

    // POWER-DOWN AFTER THE LAST HOLD
    // V_D must hold as long after the last valid as after any other.
    realtime valid_fall = -1.0e9;

    always @(negedge valid) valid_fall = $realtime;

    always @(posedge pd) begin
        realtime pd_rise;
        pd_rise = $realtime;
        #(EDGE_TOLERANCE);  // valid may fall in the same time step, after this wakes
        if (rst_n === 1'b1 && pd_rise - valid_fall < T / 2 - EDGE_TOLERANCE)
            fail($sformatf("pd rose %0.1f ns after valid fell", pd_rise - valid_fall));
    end

    always @(sel1 or sel2)
        if (sel1 === 1'b1 && sel2 === 1'b1) fail("sel1 and sel2 both closed");

    // PHASE RUNS
    // Outputs are sampled late in each cycle and grouped into runs of equal vectors.
    logic [9:0] run_vector [0:255];
    int         run_length [0:255];
    int         run_count = 0;
    logic [9:0] expected_vector [0:255];
    int         expected_length [0:255];
    int         expected_count = 0;
    int         valid_pulses = 0;
    realtime    valid_rise;

    always @(posedge clk) begin
        logic [9:0] sample;
        #(0.8 * T);
        sample = {pd, rst, sel1, sel2, cba, cbb, rstf, smp, trim, valid};
        if (rst_n === 1'b1 && busy !== ~pd) fail("busy is not the inverse of pd");
        if (run_count > 0 && run_vector[run_count - 1] === sample) begin
            run_length[run_count - 1]++;
        end else if (run_count < 256) begin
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
    task automatic expect_run(logic [9:0] vector, int length);
        expected_vector[expected_count] = vector;
        expected_length[expected_count] = length;
        expected_count++;
    endtask

    task automatic expect_conversion(logic narrow);
        expect_run(C1_RESET_V, 2);
        expect_run({5'b00101, narrow, 4'b1100}, 6);
        expect_run(10'b0101000000, 2);
        expect_run({5'b00011, narrow, 4'b0000}, 6);
        expect_run({5'b00011, narrow, 4'b0110}, 5);
        expect_run({5'b00011, narrow, 4'b0111}, 4);
    endtask

    task automatic compare_runs(string test);
        int errors = 0;
        if (run_count != expected_count) begin
            fail($sformatf("%s: %0d phases seen, %0d expected", test, run_count, expected_count));
            errors++;
        end
        for (int i = 0; i < run_count && i < expected_count; i++)
            if (run_vector[i] !== expected_vector[i] ||
                (expected_length[i] != 0 && run_length[i] != expected_length[i])) begin
                fail($sformatf("%s: phase %0d is %b for %0d cycles, expected %b for %0d", test, i,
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
        expect_run(POWER_DOWN_V, 0);
        expect_run(WAKE_V, 12);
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
        expect_run(POWER_DOWN_V, 0);
        expect_run(WAKE_V, 12);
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
        expect_run(POWER_DOWN_V, 0);
        expect_run(WAKE_V, 12);
        expect_conversion(1'b1);
        expect_conversion(1'b0);
        expect_conversion(1'b1);
        expect_run(POWER_DOWN_V, 0);
        compare_runs("en held, range per conversion");
        if (valid_pulses != 3) fail($sformatf("en held gave %0d conversions, not 3", valid_pulses));

        // rst_n asserted in C1 integrate
        clear_runs();
        en = 1'b1;
        @(posedge sel1) #(2.3 * T) rst_n = 1'b0;
        #1 check_power_down("rst_n in conversion");
        en = 1'b0;
        repeat (2) @(posedge clk);
        #(0.6 * T) rst_n = 1'b1;
        repeat (6) @(posedge clk);
        check_power_down("power down after rst_n");

        // sign-off judges the count; only a bench that cannot finish exits non-zero
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #1ms;
        fail("timeout");
        $display("failures = %0d", failures);
        $fatal(1, "sequencer bench timed out");
    end

endmodule
