.subckt kowtr_fbmirror vdd vf ga gb os gout ph1 ph1b ph2 ph2b
* FEEDBACK MIRROR
* IB = 16*IF. Unit pairs (u1,u2) and (u3,u4) take turns as the two IB sources on
* ga and gb and as the 2*IB taken back at os. Every unit is sixteen copies of the
* filter diode itself, because a single wide device falls in another width bin and
* copies 10.6 times instead of 16.

* filter diode
xf vf vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 0.2 V overdrive at 0.9 uA, tau near 4 us on 30 pF

* IB unit 1
xu1_0 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu1_1 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu1_2 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu1_3 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu1_4 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu1_5 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu1_6 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu1_7 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu1_8 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu1_9 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu1_10 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu1_11 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu1_12 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu1_13 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu1_14 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu1_15 u1 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* IB unit 2
xu2_0 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu2_1 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu2_2 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu2_3 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu2_4 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu2_5 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu2_6 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu2_7 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu2_8 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu2_9 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu2_10 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu2_11 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu2_12 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu2_13 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu2_14 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu2_15 u2 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* IB unit 3
xu3_0 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu3_1 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu3_2 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu3_3 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu3_4 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu3_5 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu3_6 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu3_7 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu3_8 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu3_9 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu3_10 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu3_11 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu3_12 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu3_13 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu3_14 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu3_15 u3 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* IB unit 4
xu4_0 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu4_1 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu4_2 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu4_3 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu4_4 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu4_5 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu4_6 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu4_7 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu4_8 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu4_9 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu4_10 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu4_11 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu4_12 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu4_13 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu4_14 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu4_15 u4 vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* G copy to the output
xu5_0 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu5_1 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu5_2 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu5_3 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu5_4 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu5_5 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu5_6 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu5_7 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu5_8 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu5_9 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu5_10 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu5_11 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu5_12 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu5_13 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu5_14 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu5_15 gout vf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* pair exchange, make before break
xs1a u1 ph2 ga vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1b u1 ph1 os vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2a u2 ph2 gb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2b u2 ph1 os vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3a u3 ph1 ga vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3b u3 ph2 os vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4a u4 ph1 gb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4b u4 ph2 os vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends kowtr_fbmirror
