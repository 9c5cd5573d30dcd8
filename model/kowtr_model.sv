// Real-number model of the KOWTR RMS-to-DC converter.
`timescale 1ns/1ps

module kowtr_model #(
    // INPUT
    parameter real KIN            = 1.988,     // X over iin, 0.6 % below 2
    parameter real INPUT_POLE     = 134.0e6,   // Hz, 0.7 % loss at 16 MHz
    parameter real X_MEAN         = 0.49e-6,   // A, mean of X without its servo
    parameter real I0_RATIO       = 32.0,      // input bias I0 over IF
    parameter real I0_FLOOR       = 3.0e-6,    // A, input bias with IF at zero

    // SQUARER
    parameter real LAW_GAIN       = 0.0,       // relative error of X^2/(8*IB) at low IB
    parameter real LAW_GAIN_SLOPE = 0.0,       // 1/A, change of that error with IB
    parameter real LAW_EXCESS     = 0.42e-6,   // A, moderate-inversion excess of the loop
    parameter real IC             = 0.49e-6,   // A, compensation taken after the average
    parameter real CHOP_EDGE_TIME = 1.3e-9,    // s, mean isq lost at each chop_clk edge

    // FILTER AND FEEDBACK
    parameter real FILTER_RATIO   = 8.0,       // N
    parameter real FOLD_RATIO     = 1.0,       // fold onto vf over isq/N
    parameter real TAU            = 6.1e-6,    // s, C_AV/gm_F
    parameter real FEEDBACK_RATIO = 16.0,      // M, IB over IF
    parameter real OUTPUT_RATIO   = 16.0,      // G, iout over IF
    parameter real PRECHARGE_TIME = 1.3e-6,    // s, vf from vdd to the preset floor
    parameter real PRESET_FLOOR   = 40.0e-9,   // A of IF, held by the preset
    parameter real LINEAR_FLOOR   = 0.16e-6,   // A of IF, threshold of the linear floor
    parameter real LINEAR_GAIN    = 24.0,      // shortfall copies into the fold
    parameter real CHOP_RIPPLE    = 0.029,     // peak to peak share of iout

    // TEST DAC
    parameter real DAC_UNIT       = 5.0e-6,    // A, b0
    parameter real DAC_B1_UNITS   = 2.0,

    parameter real STEP           = 0.25       // ns, sample step of iin
) (
    input  real  iin,
    output real  iout,
    input  logic en,
    input  logic chop_clk,
    input  logic test_en,
    input  logic b0,
    input  logic b1,
    input  logic pol
);

    localparam real PI = 3.14159265358979;
    localparam real DT = STEP * 1.0e-9;

    real pin_current;  // input current after the input pole
    real i0;
    real x;
    real ib;
    real isq;
    real dac_current;
    real filter_input;
    real i_f;          // filter current IF
    real pole_weight;
    real filter_weight;
    logic chop_last;
    real enable_time;

    // SQUARER LAW
    // Beyond |X| = 4*IB the loop rectifies and both branches meet at 2*IB there. With
    // r = M/N = 2 this is a peak over RMS of sqrt(2*r) = 2 at the input, the crest-factor limit.
    // The law gain is fitted from 5 to 20 uA peak and only extrapolated beyond.
    function automatic real squarer(input real x_value, input real ib_value);
        real magnitude;
        real gain;
        magnitude = (x_value < 0.0) ? -x_value : x_value;
        gain      = 1.0 + LAW_GAIN + LAW_GAIN_SLOPE * ib_value;
        if (magnitude <= 4.0 * ib_value)
            return gain * x_value * x_value / (8.0 * ib_value) + LAW_EXCESS;
        else
            return gain * (magnitude - 2.0 * ib_value) + LAW_EXCESS;
    endfunction

    initial begin
        pole_weight   = 1.0 - $exp(-2.0 * PI * INPUT_POLE * DT);
        filter_weight = 1.0 - $exp(-DT / TAU);
        pin_current   = 0.0;
        x             = 0.0;
        ib            = 0.0;
        isq           = 0.0;
        i_f           = 0.0;
        iout          = 0.0;
        chop_last     = 1'b0;
        enable_time   = 0.0;
    end

    always #(STEP) begin

        // TEST DAC
        if (test_en)
            dac_current = DAC_UNIT * (b0 + DAC_B1_UNITS * b1) * (pol ? 1.0 : -1.0);
        else
            dac_current = 0.0;

        if (en !== 1'b1) begin
            // POWER-DOWN
            pin_current = 0.0;
            i_f         = 0.0;
            iout        = 0.0;
            enable_time = $realtime + STEP;
        end else if ($realtime - enable_time < PRECHARGE_TIME * 1.0e9) begin
            // PRECHARGE
            pin_current = 0.0;
            i_f         = 0.0;
            iout        = 0.0;
        end else begin
            // PRESET
            if (i_f < PRESET_FLOOR)
                i_f = PRESET_FLOOR;

            // INPUT
            // The input is class A, so a pin current above I0 leaves its diode unit
            // without current and X stops there.
            i0          = I0_RATIO * i_f + I0_FLOOR;
            pin_current = pin_current + pole_weight * (iin + dac_current - pin_current);
            x           = KIN * ((pin_current < i0) ? pin_current : i0) + X_MEAN;

            // SQUARER
            ib  = FEEDBACK_RATIO * i_f;
            isq = squarer(x, ib);

            // FILTER
            filter_input = (FOLD_RATIO * isq - IC) / FILTER_RATIO;
            if (i_f < LINEAR_FLOOR)
                filter_input = filter_input + LINEAR_GAIN * (LINEAR_FLOOR - i_f);
            i_f = i_f + filter_weight * (filter_input - i_f);

            // Each chop edge takes a fixed time's worth of the mean isq, which the
            // filter holds as IF + Ic/N, so the loss does not depend on the signal phase.
            if (chop_clk !== chop_last)
                i_f = i_f - (i_f + IC / FILTER_RATIO) * CHOP_EDGE_TIME / TAU;

            // OUTPUT
            iout = OUTPUT_RATIO * i_f * (1.0 + 0.5 * CHOP_RIPPLE * (chop_clk ? 1.0 : -1.0));
        end

        chop_last = chop_clk;
    end

endmodule
