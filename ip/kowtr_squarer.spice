.subckt kowtr_squarer vdd vss ga gb os iq sa sb vbn vbp en enb ph1 ph1b ph2 ph2b
* LOOP
* Phase 1 makes ml1 and ml2 the IB diodes and sums ml3 and ml4 into os, phase 2
* swaps the roles. Gates and sources never switch.
xml1 dl1 ga sa vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ W/L 2.5 from the law run
xml2 dl2 gb sb vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xml3 dl3 gb sa vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xml4 dl4 ga sb vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58

* DRAIN SWITCHES
* Both sets follow ph1 and ph1b, so the roles change at one edge with almost no
* overlap. Holding each set over the non-overlap gap shorted the loop for the whole
* gap and lost isq times the gap at the X peak. The gates come from the bootstraps.
xs1g dl1 bg_ga1 ga vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2g dl2 bg_gb1 gb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3o dl3 bg_os1 os vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4o dl4 bg_os1 os vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3g dl3 bg_gb2 gb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4g dl4 bg_ga2 ga vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1o dl1 bg_os2 os vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2o dl2 bg_os2 os vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BOOTSTRAPS
* While off, the capacitor charges to vdd with its bottom plate at ground. While on,
* the bottom plate sits on the switched node and the top plate drives the gates,
* so every switch sees node + vdd on its gate and no more than vdd across its oxide.
* The gate pull-down goes through a device with its gate at vdd for the same reason.
* A set that is on before its first off phase has no boot charge yet, so the phases
* must make one edge before the loop carries current.
* ga, set 1
xbc_ga1 bt_ga1 bb_ga1 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xbt_ga1 vdd bg_ga1 bt_ga1 bt_ga1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbg_ga1 bg_ga1 bp_ga1 bt_ga1 bt_ga1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbu_ga1 bp_ga1 bg_ga1 bt_ga1 bt_ga1 sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbd_ga1 bp_ga1 ph1 bb_ga1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn_ga1 bb_ga1 bg_ga1 ga vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbb_ga1 bb_ga1 ph1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbs_ga1 bg_ga1 vdd bm_ga1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbz_ga1 bm_ga1 ph1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ga, set 2
xbc_ga2 bt_ga2 bb_ga2 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xbt_ga2 vdd bg_ga2 bt_ga2 bt_ga2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbg_ga2 bg_ga2 bp_ga2 bt_ga2 bt_ga2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbu_ga2 bp_ga2 bg_ga2 bt_ga2 bt_ga2 sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbd_ga2 bp_ga2 ph1b bb_ga2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn_ga2 bb_ga2 bg_ga2 ga vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbb_ga2 bb_ga2 ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbs_ga2 bg_ga2 vdd bm_ga2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbz_ga2 bm_ga2 ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gb, set 1
xbc_gb1 bt_gb1 bb_gb1 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xbt_gb1 vdd bg_gb1 bt_gb1 bt_gb1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbg_gb1 bg_gb1 bp_gb1 bt_gb1 bt_gb1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbu_gb1 bp_gb1 bg_gb1 bt_gb1 bt_gb1 sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbd_gb1 bp_gb1 ph1 bb_gb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn_gb1 bb_gb1 bg_gb1 gb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbb_gb1 bb_gb1 ph1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbs_gb1 bg_gb1 vdd bm_gb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbz_gb1 bm_gb1 ph1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gb, set 2
xbc_gb2 bt_gb2 bb_gb2 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xbt_gb2 vdd bg_gb2 bt_gb2 bt_gb2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbg_gb2 bg_gb2 bp_gb2 bt_gb2 bt_gb2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbu_gb2 bp_gb2 bg_gb2 bt_gb2 bt_gb2 sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbd_gb2 bp_gb2 ph1b bb_gb2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn_gb2 bb_gb2 bg_gb2 gb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbb_gb2 bb_gb2 ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbs_gb2 bg_gb2 vdd bm_gb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbz_gb2 bm_gb2 ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* os, set 1
xbc_os1 bt_os1 bb_os1 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xbt_os1 vdd bg_os1 bt_os1 bt_os1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbg_os1 bg_os1 bp_os1 bt_os1 bt_os1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbu_os1 bp_os1 bg_os1 bt_os1 bt_os1 sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbd_os1 bp_os1 ph1 bb_os1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn_os1 bb_os1 bg_os1 os vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbb_os1 bb_os1 ph1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbs_os1 bg_os1 vdd bm_os1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbz_os1 bm_os1 ph1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* os, set 2
xbc_os2 bt_os2 bb_os2 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xbt_os2 vdd bg_os2 bt_os2 bt_os2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbg_os2 bg_os2 bp_os2 bt_os2 bt_os2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbu_os2 bp_os2 bg_os2 bt_os2 bt_os2 sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbd_os2 bp_os2 ph1b bb_os2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn_os2 bb_os2 bg_os2 os vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbb_os2 bb_os2 ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbs_os2 bg_os2 vdd bm_os2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbz_os2 bm_os2 ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SOURCE SINKS
* The follower xff holds sa and sets the common gate df of the two sinks, so the
* sink on sb forces I4 - I3 = X. The sinks trade places on the chop phases through
* their cascodes, which make before they break, so sa and sb always keep a sink.
xk1 dk1 df vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ wide, so that 55 uA leaves the sink and its cascode saturated with sb near 0.2 V
xk2 dk2 df vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xc1a sa cg1 dk1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xc2b sb cg1 dk2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xc1b sb cg2 dk1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xc2a sa cg2 dk2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xff df vff sa vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xffb df vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, one PU
xcfd sa df sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ carries sa to the sink gates at speed, the follower alone rings when I3 is small
xfsb sb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ returns the follower current on sb

* gate level hold
* The follower holds sa within nanoseconds, as the chop edges need. Its gate vff is
* set slowly by a pair that holds the mean of ga and gb a fixed step above vref, so sa
* comes from transistors and sits lower where the loop gates need more room. The pair
* senses ga and gb by their gates, so it adds no current to sa or sb. The wide lvt
* devices on vref need about 0.3 V less gate than the nfet_01v8 pair at ga and gb. A
* higher mean gate draws more current into the ga and gb side, which lowers vff and sa.
* A midpoint hold through the sink gates alone lost the 5 uA point to the chop edges,
* which pull ga and gb down by 0.25 V at 5 uA (design failure notes).
xht ht vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, one NU
xhga vff ga ht vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, to keep capacitance off ga and gb
xhgb vff gb ht vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhr1 hd vref ht vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide lvt, for the step over vref
xhr2 hd vref ht vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhl1 hd hd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhl2 vff hd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcvf vff vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ the pair's dominant pole, well below the signal and chop rates

* hold reference
* An nfet_01v8 diode just below its zero-temperature-coefficient density.
xvb vref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, one PU
xvd vref vref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvoff vref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode gates
xg1p vcas ph2b cg1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1n cg1 ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2p vcas ph1b cg2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2n cg2 ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbp vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbd vcas vcas vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Vgs of a cascode plus the sink margin
xcbc vcas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ absorbs the cascode gate charge at each edge

* ISQ OUTPUT
* mq sources isq into os and xmq9 sends isq/8 to iq. The lvt follower and cc
* carry os to gq at speed, and the servo below sets the charge on cc.
xmq1 os gq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq2 os gq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq3 os gq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq4 os gq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq5 os gq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq6 os gq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq7 os gq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq8 os gq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq9 iq gq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ isq/8
xlf vdd os lf vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlfb lf vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, one NU
xcc lf gq sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ sized against the wiring on gq, which raises the overshoot after a step
xcos os vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ holds os against the isq ripple beyond the path

* sum node servo
* A symmetric OTA, so both halves of the input pair work into diodes and the offset
* does not follow the level of gq. A high os charges gq and lowers the level on cc.
xst st vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA tail, for slew out of a start with gq at vdd
xso1 sd1 os st vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xso2 sd1 os st vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsga sd2 ga st vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, to keep capacitance off ga and gb
xsgb sd2 gb st vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsl1 sd1 sd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, so the diodes leave the input pair its headroom at ss_cold
xsl2 sd2 sd2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp1 gq sd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2 sn sd2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1 sn sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 gq sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN
xpdq gq en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, its leakage lands on the servo node
xpdk df enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvfoff vff enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhoff hd en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends kowtr_squarer
