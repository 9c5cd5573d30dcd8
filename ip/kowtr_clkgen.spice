.subckt kowtr_clkgen vdd vss chop_clk en ph1 ph1b ph2 ph2b r0 r0b r1 r1b r2 r2b
* Logic pfets are drawn at L=0.25 because pfet_01v8 at L=0.15 leaks about 40 nA/um
* at ff 85 C, which alone would break the power-down current budget.

* ENABLE
* The clock gate is released about 1 ns after the latches so that enabling
* while chop_clk is low counts as one clean edge.
Xenb_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xenb_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xen_d_n en_d enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L delays the clock release
Xen_d_p en_d enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L delays the clock release
Xhold_n hold en_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L delays the clock release
Xhold_p hold en_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L delays the clock release

* CLOCK GATE
Xckn_na ckn chop_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xckn_nb ckn hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xckn_pb ckn_m hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, 3x n
Xckn_pa ckn chop_clk ckn_m vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, 3x n
Xck_n ck ckn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fans out to 18 pass gates
Xck_p ck ckn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
Xckb_n ckb ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fans out to 18 pass gates
Xckb_p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n

* PHASE CORE
Xp1n_na p1n ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xp1n_nb p1n d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xp1n_pb p1n_m d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, 3x n
Xp1n_pa p1n ckb p1n_m vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, 3x n
Xp2n_na p2n ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xp2n_nb p2n d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xp2n_pb p2n_m d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, 3x n
Xp2n_pa p2n ck p2n_m vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, 3x n

* NON-OVERLAP DELAY
Xd1_1_n d1_1 ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the phase gap
Xd1_1_p d1_1 ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the phase gap
Xd1_2_n d1_2 d1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the phase gap
Xd1_2_p d1_2 d1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the phase gap
Xd1_3_n d1_3 d1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the phase gap
Xd1_3_p d1_3 d1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the phase gap
Xd1_n d1 d1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the phase gap
Xd1_p d1 d1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the phase gap
Xd2_1_n d2_1 ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the phase gap
Xd2_1_p d2_1 ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the phase gap
Xd2_2_n d2_2 d2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the phase gap
Xd2_2_p d2_2 d2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the phase gap
Xd2_3_n d2_3 d2_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the phase gap
Xd2_3_p d2_3 d2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the phase gap
Xd2_n d2 d2_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the phase gap
Xd2_p d2 d2_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the phase gap

* PHASE DRIVERS
Xph1x_n ph1x p1n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
Xph1x_p ph1x p1n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 3x n, balanced edges
Xph1_n ph1 ph1x vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.19 pF in under 1 ns
Xph1_p ph1 ph1x vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.25 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 3x n, balanced edges
Xph1y_n ph1y p1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xph1y_p ph1y p1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xph1z_n ph1z ph1y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
Xph1z_p ph1z ph1y vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 3x n, balanced edges
Xph1b_n ph1b ph1z vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.19 pF in under 1 ns
Xph1b_p ph1b ph1z vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.25 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 3x n, balanced edges
Xph2x_n ph2x p2n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
Xph2x_p ph2x p2n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 3x n, balanced edges
Xph2_n ph2 ph2x vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.19 pF in under 1 ns
Xph2_p ph2 ph2x vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.25 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 3x n, balanced edges
Xph2y_n ph2y p2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xph2y_p ph2y p2n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xph2z_n ph2z ph2y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
Xph2z_p ph2z ph2y vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 3x n, balanced edges
Xph2b_n ph2b ph2z vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.19 pF in under 1 ns
Xph2b_p ph2b ph2z vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.25 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 3x n, balanced edges

* ROTATION CLOCK
* A two-stage Johnson counter on the rising edges of ck, so ck4 changes on every
* fourth chop_clk edge and the input sees a quarter of the rotation glitches. Both
* stages take ck itself. Each master's data input and each slave's input pass two
* long-L inverters, because the pfet of a master's pass gate opens while the closing
* slave's pfet still conducts. With minimum inverters there, a mismatch sample at tt
* glitched the quarter stage at a falling edge of ck, and the ring lost its token.
* Both stages rest at zero in power-down, where ck is high, and enable changes neither.
Xjh_1_n jh_1 squarter_z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the hold margin
Xjh_1_p jh_1 squarter_z vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the hold margin
Xjh_d_n jh_d jh_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the hold margin
Xjh_d_p jh_d jh_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the hold margin
Xmhalf_in_n jh_d ckb mhalf_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xmhalf_in_p jh_d ck mhalf_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xmhalf_y_pa mhalf_y mhalf_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
Xmhalf_y_pb mhalf_y en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
Xmhalf_y_na mhalf_y mhalf_x mhalf_y_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x
Xmhalf_y_nb mhalf_y_m en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x
Xmhalf_z_n mhalf_z mhalf_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xmhalf_z_p mhalf_z mhalf_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xmhalf_fb_n mhalf_z ck mhalf_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xmhalf_fb_p mhalf_z ckb mhalf_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xmhalf_d1_n mhalf_d1 mhalf_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the hold margin
Xmhalf_d1_p mhalf_d1 mhalf_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the hold margin
Xmhalf_d_n mhalf_d mhalf_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the hold margin
Xmhalf_d_p mhalf_d mhalf_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the hold margin
Xshalf_in_n mhalf_d ck shalf_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xshalf_in_p mhalf_d ckb shalf_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xshalf_y_na shalf_y shalf_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xshalf_y_nb shalf_y enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xshalf_y_pb shalf_y_m enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, 3x n
Xshalf_y_pa shalf_y shalf_x shalf_y_m vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, 3x n
Xshalf_z_n shalf_z shalf_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xshalf_z_p shalf_z shalf_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xshalf_fb_n shalf_z ckb shalf_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xshalf_fb_p shalf_z ck shalf_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xjq_1_n jq_1 shalf_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the hold margin
Xjq_1_p jq_1 shalf_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the hold margin
Xjq_d_n jq_d jq_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the hold margin
Xjq_d_p jq_d jq_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the hold margin
Xmquarter_in_n jq_d ckb mquarter_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xmquarter_in_p jq_d ck mquarter_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xmquarter_y_pa mquarter_y mquarter_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
Xmquarter_y_pb mquarter_y en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
Xmquarter_y_na mquarter_y mquarter_x mquarter_y_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x
Xmquarter_y_nb mquarter_y_m en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x
Xmquarter_z_n mquarter_z mquarter_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xmquarter_z_p mquarter_z mquarter_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xmquarter_fb_n mquarter_z ck mquarter_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xmquarter_fb_p mquarter_z ckb mquarter_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xmquarter_d1_n mquarter_d1 mquarter_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the hold margin
Xmquarter_d1_p mquarter_d1 mquarter_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the hold margin
Xmquarter_d_n mquarter_d mquarter_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the hold margin
Xmquarter_d_p mquarter_d mquarter_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the hold margin
Xsquarter_in_n mquarter_d ck squarter_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xsquarter_in_p mquarter_d ckb squarter_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xsquarter_y_na squarter_y squarter_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xsquarter_y_nb squarter_y enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xsquarter_y_pb squarter_y_m enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, 3x n
Xsquarter_y_pa squarter_y squarter_x squarter_y_m vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, 3x n
Xsquarter_z_n squarter_z squarter_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xsquarter_z_p squarter_z squarter_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xsquarter_fb_n squarter_z ckb squarter_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xsquarter_fb_p squarter_z ck squarter_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xck4n_n ck4n squarter_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xck4n_p ck4n squarter_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xck4_n ck4 ck4n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fans out to 18 pass gates
Xck4_p ck4 ck4n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
Xck4b_n ck4b ck4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fans out to 18 pass gates
Xck4b_p ck4b ck4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n

* RING FEEDBACK
* Unit 0 loads NOR(ring0, ring1) instead of a copy of q2. The two agree while a
* single token circulates, and every other state returns to one token within two edges.
* The two long-L stages keep each latch input steady for about 0.9 ns at ff after the
* edge that closes the latch, against 0.1 ns when taken straight from q.
Xring0_1_n ring0_1 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the hold margin
Xring0_1_p ring0_1 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the hold margin
Xring0_n ring0 ring0_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the hold margin
Xring0_p ring0 ring0_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the hold margin
Xring1_1_n ring1_1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the hold margin
Xring1_1_p ring1_1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the hold margin
Xring1_n ring1 ring1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the hold margin
Xring1_p ring1 ring1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the hold margin
Xnext0_na next0 ring0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xnext0_nb next0 ring1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xnext0_pb next0_m ring1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, 3x n
Xnext0_pa next0 ring0 next0_m vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, 3x n

* ROTATION LATCHES
* Each unit has one latch open while ck4 is high (h) and one while ck4 is low (l).
* Unit 0 is set and units 1 and 2 are cleared while en is low.
Xlh0_in_n next0 ck4 lh0_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xlh0_in_p next0 ck4b lh0_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xlh0_y_na lh0_y lh0_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xlh0_y_nb lh0_y enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xlh0_y_pb lh0_y_m enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, 3x n
Xlh0_y_pa lh0_y lh0_x lh0_y_m vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, 3x n
Xlh0_z_n lh0_z lh0_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xlh0_z_p lh0_z lh0_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xlh0_out_n lh0_out lh0_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xlh0_out_p lh0_out lh0_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xlh0_fb_n lh0_z ck4b lh0_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xlh0_fb_p lh0_z ck4 lh0_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xll0_in_n next0 ck4b ll0_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xll0_in_p next0 ck4 ll0_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xll0_y_na ll0_y ll0_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xll0_y_nb ll0_y enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xll0_y_pb ll0_y_m enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, 3x n
Xll0_y_pa ll0_y ll0_x ll0_y_m vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, 3x n
Xll0_z_n ll0_z ll0_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xll0_z_p ll0_z ll0_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xll0_out_n ll0_out ll0_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xll0_out_p ll0_out ll0_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xll0_fb_n ll0_z ck4 ll0_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xll0_fb_p ll0_z ck4b ll0_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xlh1_in_n ring0 ck4 lh1_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xlh1_in_p ring0 ck4b lh1_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xlh1_y_pa lh1_y lh1_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
Xlh1_y_pb lh1_y en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
Xlh1_y_na lh1_y lh1_x lh1_y_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x
Xlh1_y_nb lh1_y_m en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x
Xlh1_z_n lh1_z lh1_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xlh1_z_p lh1_z lh1_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xlh1_out_n lh1_out lh1_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xlh1_out_p lh1_out lh1_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xlh1_fb_n lh1_z ck4b lh1_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xlh1_fb_p lh1_z ck4 lh1_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xll1_in_n ring0 ck4b ll1_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xll1_in_p ring0 ck4 ll1_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xll1_y_pa ll1_y ll1_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
Xll1_y_pb ll1_y en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
Xll1_y_na ll1_y ll1_x ll1_y_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x
Xll1_y_nb ll1_y_m en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x
Xll1_z_n ll1_z ll1_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xll1_z_p ll1_z ll1_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xll1_out_n ll1_out ll1_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xll1_out_p ll1_out ll1_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xll1_fb_n ll1_z ck4 ll1_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xll1_fb_p ll1_z ck4b ll1_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xlh2_in_n ring1 ck4 lh2_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xlh2_in_p ring1 ck4b lh2_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xlh2_y_pa lh2_y lh2_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
Xlh2_y_pb lh2_y en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
Xlh2_y_na lh2_y lh2_x lh2_y_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x
Xlh2_y_nb lh2_y_m en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x
Xlh2_z_n lh2_z lh2_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xlh2_z_p lh2_z lh2_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xlh2_out_n lh2_out lh2_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xlh2_out_p lh2_out lh2_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xlh2_fb_n lh2_z ck4b lh2_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xlh2_fb_p lh2_z ck4 lh2_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xll2_in_n ring1 ck4b ll2_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xll2_in_p ring1 ck4 ll2_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xll2_y_pa ll2_y ll2_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
Xll2_y_pb ll2_y en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
Xll2_y_na ll2_y ll2_x ll2_y_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x
Xll2_y_nb ll2_y_m en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x
Xll2_z_n ll2_z ll2_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xll2_z_p ll2_z ll2_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xll2_out_n ll2_out ll2_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xll2_out_p ll2_out ll2_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xll2_fb_n ll2_z ck4 ll2_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xll2_fb_p ll2_z ck4b ll2_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate

* EDGE SELECT
* The closed latch of each unit drives the output, so the rotation steps on both
* edges of ck4.
* The select pass gates overlap for a moment at every edge, and the two latches of a
* unit then fight through m. Each latch drives the select from its own out inverter
* to keep that fight out of the storage loop. With the select driven from z, a transient
* with a 1 ns maximum step flipped the closing latch and lost the token.
Xs0l_n ll0_out ck4 m0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xs0l_p ll0_out ck4b m0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xs0h_n lh0_out ck4b m0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xs0h_p lh0_out ck4 m0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xq0b_n q0b m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xq0b_p q0b m0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xq0_n q0 q0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the ring delay and the r buffers
Xq0_p q0 q0b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n
Xs1l_n ll1_out ck4 m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xs1l_p ll1_out ck4b m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xs1h_n lh1_out ck4b m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xs1h_p lh1_out ck4 m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xq1b_n q1b m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xq1b_p q1b m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xq1_n q1 q1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the ring delay and the r buffers
Xq1_p q1 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n
Xs2l_n ll2_out ck4 m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xs2l_p ll2_out ck4b m2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xs2h_n lh2_out ck4b m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xs2h_p lh2_out ck4 m2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xq2b_n q2b m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xq2b_p q2b m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xq2_n q2 q2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the ring delay and the r buffers
Xq2_p q2 q2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n

* ROTATION DRIVERS
* rkb is buffered from qkb and rk from qk, one inverter later, so rkb leads rk on
* both edges. A unit that becomes the diode leaves sb before it reaches the mirror
* node, and a unit that leaves the diode role reaches sb first. Its drain then never
* floats above the mirror node and dumps that charge into sb.
Xr0n_n r0n q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xr0n_p r0n q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xr0_n r0 r0n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch gates and the wire
Xr0_p r0 r0n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
Xr0y_n r0y q0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xr0y_p r0y q0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xr0b_n r0b r0y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches r
Xr0b_p r0b r0y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
Xr1n_n r1n q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xr1n_p r1n q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xr1_n r1 r1n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch gates and the wire
Xr1_p r1 r1n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
Xr1y_n r1y q1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xr1y_p r1y q1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xr1b_n r1b r1y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches r
Xr1b_p r1b r1y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
Xr2n_n r2n q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xr2n_p r2n q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xr2_n r2 r2n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch gates and the wire
Xr2_p r2 r2n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
Xr2y_n r2y q2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
Xr2y_p r2y q2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xr2b_n r2b r2y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches r
Xr2b_p r2b r2y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
.ends kowtr_clkgen
