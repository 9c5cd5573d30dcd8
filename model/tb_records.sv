// Testbench that reads the model's error for one sine or pulse-train input.
`timescale 1ns/1ps

`ifdef KOWTR_MODEL_FIT
`include "kowtr_model_fit.svh"
`else
`define KOWTR_MODEL_PARAMETERS
`endif

module tb_records;

    localparam real PI   = 3.14159265358979;
    localparam real EDGE = 2.0;  // ns, pulse rise and fall, as in the crest-factor bench

    string waveform       = "sine";   // sine or pulse
    real   amplitude      = 20.0e-6;  // A, peak
    real   frequency      = 16.0e6;   // Hz
    real   crest_factor   = 3.0;      // peak over RMS of the pulse train
    real   chop_frequency = 2.0e6;    // Hz
    real   enable_time    = 200.0;    // ns
    real   signal_time    = 300.0;    // ns
    real   stop_time      = 40000.0;  // ns
    real   window         = 4000.0;   // ns
    real   step           = 0.25;     // ns

    real  iin;
    real  iout;
    logic en, chop_clk, test_en, b0, b1, pol;

    real period;
    real top_width;
    real now;
    real output_sum;
    real square_sum;
    real peak;
    int  count;
    real mean;
    real rms;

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

    // PULSE TRAIN
    // One trapezoid of unit height a period, top_width plus one edge wide at half height.
    function automatic real trapezoid(input real time_ns);
        real phase;
        phase = time_ns - period * $floor(time_ns / period);
        if (phase < EDGE)
            return phase / EDGE;
        else if (phase < EDGE + top_width)
            return 1.0;
        else if (phase < 2.0 * EDGE + top_width)
            return 1.0 - (phase - EDGE - top_width) / EDGE;
        else
            return 0.0;
    endfunction

    function automatic bit whole_periods(input real length_ns, input real rate);
        real cycles;
        real remainder;
        cycles    = length_ns * 1.0e-9 * rate;
        remainder = cycles - $floor(cycles + 0.5);
        return (remainder < 1.0e-6 && remainder > -1.0e-6);
    endfunction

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
        void'($value$plusargs("waveform=%s", waveform));
        void'($value$plusargs("amplitude=%g", amplitude));
        void'($value$plusargs("frequency=%g", frequency));
        void'($value$plusargs("crest_factor=%g", crest_factor));
        void'($value$plusargs("stop_time=%g", stop_time));
        void'($value$plusargs("window=%g", window));

        // The mean of iout is biased unless the window holds whole periods of the
        // input and of the chop ripple, so any other window is refused.
        if (waveform != "sine" && waveform != "pulse")
            $fatal(1, "waveform %s is neither sine nor pulse", waveform);
        if (window <= 0.0 || window > stop_time - signal_time)
            $fatal(1, "window of %g ns does not fit the run", window);
        if (!whole_periods(window, frequency))
            $fatal(1, "window of %g ns is not a whole number of input periods", window);
        if (!whole_periods(window, chop_frequency))
            $fatal(1, "window of %g ns is not a whole number of chop periods", window);

        period    = 1.0e9 / frequency;
        top_width = period / (2.0 * crest_factor * crest_factor) - EDGE;
        if (waveform == "pulse" && (crest_factor < 1.0 || top_width < 0.0))
            $fatal(1, "crest factor %g cannot be drawn at %g Hz", crest_factor, frequency);

        en         = 1'b0;
        test_en    = 1'b0;
        b0         = 1'b0;
        b1         = 1'b0;
        pol        = 1'b0;
        iin        = 0.0;
        output_sum = 0.0;
        square_sum = 0.0;
        peak       = 0.0;
        count      = 0;

        while ($realtime < stop_time) begin
            now = $realtime;
            en  = (now >= enable_time);
            if (now >= signal_time) begin
                if (waveform == "sine")
                    iin = amplitude * $sin(2.0 * PI * frequency * (now - signal_time) * 1.0e-9);
                else
                    iin = amplitude * (trapezoid(now - signal_time)
                                       - trapezoid(now - signal_time - 0.5 * period));
            end
            if (now >= stop_time - window) begin
                output_sum = output_sum + iout;
                square_sum = square_sum + iin * iin;
                if (iin > peak)
                    peak = iin;
                if (-iin > peak)
                    peak = -iin;
                count = count + 1;
            end
            #(step);
        end

        mean = output_sum / count;
        rms  = $sqrt(square_sum / count);
        $display("iout_ua = %.5f", mean * 1.0e6);
        $display("rms_ua = %.5f", rms * 1.0e6);
        $display("peak_ua = %.5f", peak * 1.0e6);
        $display("crest_factor = %.4f", peak / rms);
        $display("err_pct = %.4f", 100.0 * (mean / rms - 1.0));
        $finish;
    end

endmodule
