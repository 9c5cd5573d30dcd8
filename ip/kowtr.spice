.subckt kowtr vdd vss iin iout ibias en chop_clk test_en b0 b1 pol
* TOP LEVEL
* Leaf blocks and the estimated wire loads between them. The loads are placed as
* plain capacitors because they stand for routing, not for devices. The squarer
* and the feedback mirror are simulated from their extraction, which carries their own
* wiring, so the loads here stand only for the routing between blocks.

xbias vdd vss ibias en enb vbn vbp vcp kowtr_bias
xclk vdd vss chop_clk en ph1 ph1b ph2 ph2b r0 r0b r1 r1b r2 r2b kowtr_clkgen
xin vdd vss iin sb vf vbn vbp en enb r0 r0b r1 r1b r2 r2b kowtr_input
xsq vdd vss ga gb os iq sa sb vbn vbp en enb ph1 ph1b ph2 ph2b kowtr_squarer
xlpf vdd vss iq vf vbn vbp en enb kowtr_lpf
xfb vdd vf ga gb os gout vcp ph1 ph1b ph2 ph2b kowtr_fbmirror
xout vdd vss vf gout iout en vbn vcp kowtr_output
xdac vdd vss iin vbn vbp test_en b0 b1 pol kowtr_dac

* WIRE LOADS
cw_iin iin vss 30f
cw_sb sb vss 15f
cw_ga ga vss 11f
cw_gb gb vss 11f
cw_os os vss 14f
cw_vf vf vss 30f
cw_gout gout vss 20f
cw_iq iq vss 15f
cw_iout iout vss 20f
cw_ph1 ph1 vss 40f
cw_ph1b ph1b vss 40f
cw_ph2 ph2 vss 40f
cw_ph2b ph2b vss 40f
cw_r0 r0 vss 15f
cw_r0b r0b vss 15f
cw_r1 r1 vss 15f
cw_r1b r1b vss 15f
cw_r2 r2 vss 15f
cw_r2b r2b vss 15f
cw_vbn vbn vss 30f
cw_vbp vbp vss 30f
cw_vcp vcp vss 20f
.ends kowtr
