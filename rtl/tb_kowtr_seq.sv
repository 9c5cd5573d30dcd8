// Self-checking testbench for the test-mode sequencer.
`timescale 1ns/1ps

`ifdef KOWTR_MODEL_FIT
`include "kowtr_model_fit_tt.svh"
`endif

module tb_kowtr_seq;

    localparam time HALF_PERIOD  = 250ns;
    localparam int  HALF_CYCLES  = 1500;
    localparam int  CODE_CYCLES  = 40;
    localparam int  TEST_CYCLES  = 3 * CODE_CYCLES;
    localparam int  FLAG_FIRST   = 30;
    localparam int  REPORT_LIMIT = 20;
    localparam real MODEL_STEP   = 1.0;   // ns
    localparam real RATIO_MIN    = 1.92;  // 10 uA code over 5 uA code
    localparam real RATIO_MAX    = 2.08;
    localparam int  RATIO_RUNS   = 2;

    logic clk;
    logic rst_n;
    logic start;
    logic test_en, b0, b1, pol, chop_clk, flag, done;

    kowtr_seq dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .test_en  (test_en),
        .b0       (b0),
        .b1       (b1),
        .pol      (pol),
        .chop_clk (chop_clk),
        .flag     (flag),
        .done     (done)
    );

    // CONVERTER MODEL
    // Enabled throughout with nothing at the pin, so it sees only the DAC current. It
    // steps at 1 ns instead of its own 0.25 ns, which takes the run from 3.5 s to 0.9 s.
    // Every DAC and chop_clk edge falls on a whole nanosecond, so both ratios read the
    // same to four digits at either step.
    real  iin = 0.0;
    real  iout;
    logic en  = 1'b1;

    kowtr_model #(`KOWTR_MODEL_PARAMETERS, .STEP(MODEL_STEP)) converter (
        .iin      (iin),
        .iout     (iout),
        .en       (en),
        .chop_clk (chop_clk),
        .test_en  (test_en),
        .b0       (b0),
        .b1       (b1),
        .pol      (pol)
    );

    int  failures        = 0;
    int  unknown_outputs = 0;
    int  runs_completed  = 0;
    time last_edge       = 0;
    bit  finished        = 0;

    // REFERENCE MODEL
    bit model_active = 0;
    bit model_done   = 0;
    int model_cycle  = 0;
    bit model_chop   = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_active = 0;
            model_done   = 0;
            model_cycle  = 0;
        end else if (model_active) begin
            if (model_cycle == TEST_CYCLES - 1) begin
                model_active = 0;
                model_done   = 1;
                runs_completed++;
            end else begin
                model_cycle++;
            end
        end else if (start && !model_done) begin
            model_active = 1;
            model_cycle  = 0;
        end
    end

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            model_chop = 0;
        else
            model_chop = model_active && (model_cycle % 2 == 0);
    end

    // CHECKS
    function automatic logic [6:0] expected_outputs();
        int code;
        int step;
        logic [6:0] value;
        code  = model_cycle / CODE_CYCLES + 1;
        step  = model_cycle % CODE_CYCLES;
        value = '0;
        if (model_active) begin
            value[6] = 1'b1;
            value[5] = code[0];
            value[4] = code[1];
            value[3] = (model_cycle % 2 == 0);
            value[1] = (step >= FLAG_FIRST);
        end
        value[2] = model_chop;
        value[0] = model_done;
        return value;
    endfunction

    function automatic logic [6:0] actual_outputs();
        return {test_en, b0, b1, pol, chop_clk, flag, done};
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    task automatic check_outputs(input string where);
        logic [6:0] expected;
        logic [6:0] actual;
        expected = expected_outputs();
        actual   = actual_outputs();
        if ($isunknown(actual))
            unknown_outputs++;
        if (actual !== expected)
            fail($sformatf("%s outputs %b expected %b (test_en b0 b1 pol chop_clk flag done), cycle %0d",
                           where, actual, expected, model_cycle));
    endtask

    always @(posedge clk) begin
        #1ns check_outputs("after rising edge");
    end

    always @(negedge clk) begin
        #1ns check_outputs("after falling edge");
    end

    always @(negedge rst_n) begin
        #1ns check_outputs("after reset");
    end

    // Outputs are registered, so a change is only legal in the time step of a
    // clock or reset edge.
    always @(clk or rst_n)
        last_edge = $time;

    always @(test_en or b0 or b1 or pol or chop_clk or flag or done) begin
        if ($time != last_edge)
            fail("output changed away from a clock or reset edge");
    end

    // HOLD LENGTHS
    int         hold_cycles = 0;
    int         flag_cycles = 0;
    logic [1:0] hold_code   = 2'b00;

    always @(negedge rst_n) begin
        hold_code   = 2'b00;
        hold_cycles = 0;
        flag_cycles = 0;
    end

    always @(posedge clk) begin
        #2ns;
        if (test_en && {b1, b0} == hold_code) begin
            hold_cycles++;
            flag_cycles += int'(flag);
        end else begin
            if (hold_code != 2'b00 && hold_cycles != CODE_CYCLES)
                fail($sformatf("code %0d held for %0d cycles", hold_code, hold_cycles));
            if (hold_code != 2'b00 && flag_cycles != CODE_CYCLES - FLAG_FIRST)
                fail($sformatf("code %0d flagged for %0d cycles", hold_code, flag_cycles));
            hold_code   = test_en ? {b1, b0} : 2'b00;
            hold_cycles = test_en ? 1 : 0;
            flag_cycles = test_en ? int'(flag) : 0;
        end
    end

    // MODEL OUTPUT RATIO
    real flagged_sum   [1:3];
    int  flagged_count [1:3];
    int  ratio_checks = 0;
    real ratio;

    always @(posedge test_en or negedge rst_n) begin
        for (int code = 1; code <= 3; code++) begin
            flagged_sum[code]   = 0.0;
            flagged_count[code] = 0;
        end
    end

    always #(MODEL_STEP) begin
        if (test_en === 1'b1 && flag === 1'b1 && {b1, b0} != 2'b00) begin
            flagged_sum[{b1, b0}]   += iout;
            flagged_count[{b1, b0}] += 1;
        end
    end

    // A run that ends with done holds both flagged windows, and a run cut by reset is
    // not read. The second run starts just after a reset in the 15 uA code, and its
    // 5 uA window still carries some of that level, so it reads 1.945 against 1.989.
    always @(negedge test_en) begin
        #2ns;
        if (done === 1'b1) begin
            ratio_checks++;
            if (flagged_count[1] == 0 || flagged_count[2] == 0 || flagged_sum[1] <= 0.0) begin
                fail("model output not sampled while flag was high");
            end else begin
                ratio = (flagged_sum[2] / flagged_count[2]) / (flagged_sum[1] / flagged_count[1]);
                $display("model_ratio = %.4f", ratio);
                if (!(ratio >= RATIO_MIN && ratio <= RATIO_MAX))
                    fail($sformatf("model output ratio %.4f of the 10 uA and 5 uA codes", ratio));
            end
        end
    end

    task automatic report();
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0)
            $fatal(1);
    endtask

    // CLOCK
    // The clock count bounds the run. Reaching its end means the stimulus
    // stalled, which must fail instead of leaving vvp to exit quietly.
    initial begin
        clk = 1'b0;
        repeat (HALF_CYCLES) #HALF_PERIOD clk = ~clk;
        if (!finished) begin
            fail("stimulus did not finish before the clock stopped");
            report();
        end
    end

    // STIMULUS
    task automatic wait_falling(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic pulse_start();
        start = 1'b1;
        wait_falling(1);
        start = 1'b0;
    endtask

    initial begin
        rst_n = 1'b0;
        start = 1'b0;
        #1100ns rst_n = 1'b1;

        // idle, then one full run from a single-cycle start
        wait_falling(3);
        pulse_start();
        wait_falling(TEST_CYCLES + 4);
        if (!done)
            fail("done not set after the first run");

        // start is ignored once the run has completed
        start = 1'b1;
        wait_falling(20);
        start = 1'b0;
        wait_falling(2);

        // reset clears done and allows a new run
        #100ns rst_n = 1'b0;
        #200ns rst_n = 1'b1;
        wait_falling(2);
        start = 1'b1;

        // reset in the middle of that run
        wait_falling(100);
        #100ns rst_n = 1'b0;
        #100ns rst_n = 1'b1;

        // start held high through a complete run
        wait_falling(2);
        wait_falling(TEST_CYCLES + 6);
        start = 1'b0;
        wait_falling(4);

        if (ratio_checks != RATIO_RUNS)
            fail($sformatf("model output ratio read in %0d runs, expected %0d", ratio_checks, RATIO_RUNS));
        if (runs_completed != 2)
            fail($sformatf("%0d runs completed, expected 2", runs_completed));
        if (!done)
            fail("done not set after the last run");

        finished = 1;
        report();
        $finish(0);
    end

endmodule
