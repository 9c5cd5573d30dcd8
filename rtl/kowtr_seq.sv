// Test-mode sequencer that chops the calibration DAC through three codes.
`timescale 1ns/1ps

module kowtr_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    output logic test_en,
    output logic b0,
    output logic b1,
    output logic pol,
    output logic chop_clk,
    output logic flag,
    output logic done
);

    localparam logic [6:0] LAST_CYCLE = 7'd39;
    localparam logic [6:0] FLAG_CYCLE = 7'd30;

    logic [6:0] cycle;
    logic [6:0] cycle_next;
    logic       code_last;

    assign cycle_next = cycle + 7'd1;
    assign code_last  = b0 & b1;

    // RISING EDGE STATE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_en <= 1'b0;
            done    <= 1'b0;
            b0      <= 1'b0;
            b1      <= 1'b0;
            pol     <= 1'b0;
            flag    <= 1'b0;
            cycle   <= 7'd0;
        end else if (test_en) begin
            pol <= ~pol;
            if (cycle == LAST_CYCLE) begin
                cycle <= 7'd0;
                flag  <= 1'b0;
                if (code_last) begin
                    test_en <= 1'b0;
                    done    <= 1'b1;
                    b0      <= 1'b0;
                    b1      <= 1'b0;
                    pol     <= 1'b0;
                end else begin
                    {b1, b0} <= {b1, b0} + 2'd1;
                end
            end else begin
                cycle <= cycle_next;
                flag  <= (cycle_next >= FLAG_CYCLE);
            end
        end else if (start && !done) begin
            test_en <= 1'b1;
            b0      <= 1'b1;
            b1      <= 1'b0;
            pol     <= 1'b1;
            flag    <= 1'b0;
            cycle   <= 7'd0;
        end
    end

    // FALLING EDGE CHOPPER
    // Every test-mode cycle holds exactly one falling edge, so the toggle
    // count is even when test_en drops and chop_clk is already back at 0.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            chop_clk <= 1'b0;
        else if (test_en)
            chop_clk <= ~chop_clk;
        else
            chop_clk <= 1'b0;
    end

endmodule
