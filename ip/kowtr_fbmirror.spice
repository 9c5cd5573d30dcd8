.subckt kowtr_fbmirror vdd vf ga gb os gout vcp ph1 ph1b ph2 ph2b
* FILTER DIODE
* F is one unit of the copies below, so every ratio is a count of units and its sigma
* is set by the unit area. The cascode gives F the drain drop of the G copy, because a
* unit loses about 0.6 % between 0.6 and 0.35 V of drop.
xf fd vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 80 um2 for 0.45 % sigma, and the gates of all units give tau
xfc vf vcp fd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one sixteenth of the output cascode

* IB UNIT 1
xu1_0 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu1_1 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu1_2 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu1_3 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu1_4 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu1_5 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu1_6 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu1_7 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu1_8 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu1_9 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu1_10 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu1_11 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu1_12 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu1_13 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu1_14 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu1_15 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58

* IB UNIT 2
xu2_0 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu2_1 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu2_2 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu2_3 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu2_4 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu2_5 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu2_6 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu2_7 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu2_8 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu2_9 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu2_10 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu2_11 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu2_12 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu2_13 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu2_14 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu2_15 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58

* IB UNIT 3
xu3_0 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu3_1 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu3_2 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu3_3 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu3_4 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu3_5 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu3_6 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu3_7 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu3_8 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu3_9 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu3_10 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu3_11 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu3_12 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu3_13 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu3_14 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu3_15 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58

* IB UNIT 4
xu4_0 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu4_1 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu4_2 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu4_3 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu4_4 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu4_5 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu4_6 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu4_7 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu4_8 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu4_9 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu4_10 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu4_11 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu4_12 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu4_13 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu4_14 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu4_15 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58

* G COPY
xg_0 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xg_1 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xg_2 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xg_3 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xg_4 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xg_5 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xg_6 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xg_7 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xg_8 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xg_9 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xg_10 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xg_11 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xg_12 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xg_13 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xg_14 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xg_15 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PAIR EXCHANGE
* A unit joins its next node when its phase falls and leaves the old one when the other
* phase rises, so no drain floats in the non-overlap gap.
xs1a u1 ph2 ga vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1b u1 ph1 os vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2a u2 ph2 gb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2b u2 ph1 os vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3a u3 ph1 ga vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3b u3 ph2 os vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4a u4 ph1 gb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4b u4 ph2 os vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends kowtr_fbmirror
