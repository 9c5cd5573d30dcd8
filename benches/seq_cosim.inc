* INPUT BRIDGES
* The bridges compare against half of vdd rather than a fixed level, so the
* switching point follows the supply in every corner.
Bseq_clk_mid   seq_clk_mid   0 V = V(tclk) - 0.5 * V(vdd)
Bseq_start_mid seq_start_mid 0 V = V(tstart) - 0.5 * V(vdd)

* reset released at 1 us
Vseq_rst_n     seq_rst_n_a   0 pwl(0 -1 1u -1 1.001u 1)

aseq_in [seq_clk_mid seq_start_mid seq_rst_n_a] [seq_clk_d seq_start_d seq_rst_n_d] seq_adc
.model seq_adc adc_bridge in_low=0 in_high=0 rise_delay=100p fall_delay=100p

* SEQUENCER
* The image is built by make seq-image (iverilog -g2012 -o build/seq/kowtr_seq.vvp
* rtl/kowtr_seq.sv). ngspice lower-cases this model card and expands no variable in
* it, so the image is named relative to the run folder, which sign-off places six
* levels below the project root (build/signoff/NAME/spec/BENCH/CORNER).
* A missing image is reported by vvp but is not an ngspice error, and every
* output then stays at 0, so a bench must fail when test mode never starts.
aseq_core [seq_clk_d seq_rst_n_d seq_start_d]
+ [seq_test_en_d seq_b0_d seq_b1_d seq_pol_d seq_chop_clk_d seq_flag_d seq_done_d] seq_core
.model seq_core d_cosim simulation="ivlng" sim_args=["../../../../../../build/seq/kowtr_seq.vvp"] delay=100p

* OUTPUT BRIDGES
* The adc_bridge and d_cosim delays are 100 ps each instead of the 1 ns
* default, so an output reaches mid-supply about 1.5 ns after tclk crosses.
aseq_out [seq_test_en_d seq_b0_d seq_b1_d seq_pol_d seq_chop_clk_d seq_flag_d seq_done_d]
+ [seq_test_en_u seq_b0_u seq_b1_u seq_pol_u seq_chop_clk_u seq_flag_u seq_done_u] seq_dac
.model seq_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=2n t_fall=2n

* The dac_bridge levels are fixed, so each output is scaled to the bench supply.
Bseq_test_en  seq_test_en  0 V = V(vdd) * V(seq_test_en_u)
Bseq_b0       seq_b0       0 V = V(vdd) * V(seq_b0_u)
Bseq_b1       seq_b1       0 V = V(vdd) * V(seq_b1_u)
Bseq_pol      seq_pol      0 V = V(vdd) * V(seq_pol_u)
Bseq_chop_clk seq_chop_clk 0 V = V(vdd) * V(seq_chop_clk_u)
Bseq_flag     seq_flag     0 V = V(vdd) * V(seq_flag_u)
Bseq_done     seq_done     0 V = V(vdd) * V(seq_done_u)
