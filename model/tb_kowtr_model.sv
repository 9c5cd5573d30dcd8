// Testbench that reads the model's mean output for a sine at the pin.
`timescale 1ns/1ps

`ifdef KOWTR_MODEL_FIT
`include "kowtr_model_fit.svh"
`else
`define KOWTR_MODEL_PARAMETERS
`endif

module tb_kowtr_model;

    localparam real PI = 3.14159265358979;

    // Bench timing follows the converter's 16 MHz bench: enable at 0.2 us, the sine
    // from 0.3 us, chop_clk rising at 125 ns, mean over the last 3 us of 23 us.
    real amplitude       = 20.0e-6;  // A, peak
    real frequency       = 16.0e6;   // Hz
    real chop_frequency  = 2.0e6;    // Hz
    real enable_time     = 200.0;    // ns
    real signal_time     = 300.0;    // ns
    real stop_time       = 23000.0;  // ns
    real window          = 3000.0;   // ns
    real step            = 0.25;     // ns
    real transistor_mean = 0.0;      // A, for the agreement figure

    real  iin;
    real  iout;
    logic en, chop_clk, test_en, b0, b1, pol;

    real sum;
    int  count;
    real now;
    real rms;
    real mean;

    kowtr_model #(`KOWTR_MODEL_PARAMETERS) dut (
        .iin      (iin),
        .iout     (iout),
        .en       (en),
        .chop_clk (chop_clk),
        .test_en  (test_en),
        .b0       (b0),
        .b1       (b1),
        .pol      (pol)
    );

    // CHOP CLOCK
    initial begin
        void'($value$plusargs("chop_frequency=%g", chop_frequency));
        chop_clk = 1'b0;
        #(0.25e9 / chop_frequency);
        forever begin
            chop_clk = ~chop_clk;
            #(0.5e9 / chop_frequency);
        end
    end

    // STIMULUS AND WINDOW
    initial begin
        void'($value$plusargs("amplitude=%g", amplitude));
        void'($value$plusargs("frequency=%g", frequency));
        void'($value$plusargs("transistor_mean=%g", transistor_mean));
        en      = 1'b0;
        test_en = 1'b0;
        b0      = 1'b0;
        b1      = 1'b0;
        pol     = 1'b0;
        iin     = 0.0;
        sum     = 0.0;
        count   = 0;

        while ($realtime < stop_time) begin
            now = $realtime;
            en  = (now >= enable_time);
            if (now >= signal_time)
                iin = amplitude * $sin(2.0 * PI * frequency * (now - signal_time) * 1.0e-9);
            if (now >= stop_time - window) begin
                sum   = sum + iout;
                count = count + 1;
            end
            #(step);
        end

        rms  = amplitude / $sqrt(2.0);
        mean = sum / count;
        $display("iout_ua = %.4f", mean * 1.0e6);
        $display("rms_ua = %.4f", rms * 1.0e6);
        $display("err_pct = %.3f", 100.0 * (mean / rms - 1.0));
        if (transistor_mean > 0.0)
            $display("agree_pct = %.3f", 100.0 * (mean / transistor_mean - 1.0));
        $finish;
    end

endmodule
