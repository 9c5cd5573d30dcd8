.subckt kowtr_squarer vdd vss ga gb os gq sa sb vbn vbp en enb ph1 ph1b ph2 ph2b
* SQUARER
* Up-down loop: ml1 (ga, sa) and ml2 (gb, sb) against ml3 (gb, sa) and ml4 (ga, sb).
* Phase 1 makes ml1 and ml2 the IB diodes, phase 2 makes ml3 and ml4 the diodes.
* The signal pair always sums into os, where 2*IB is taken back by the feedback
* mirror and the pfet units mq supply isq = X^2/(8*IB).

* loop devices
xml1 dl1 ga sa vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1.4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 1.4 balances mobility loss at the 20 uA peaks against moderate inversion
xml2 dl2 gb sb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml3 dl3 gb sa vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml4 dl4 ga sb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1.4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drain-side role switches
* A role is held while the other phase is low, so the switches make before they
* break and no drain floats in the non-overlap gap.
xs1g dl1 ph2 ga vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1o dl1 ph1 os vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2g dl2 ph2 gb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2o dl2 ph1 os vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3g dl3 ph1 gb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3o dl3 ph2 os vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4g dl4 ph1 ga vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4o dl4 ph2 os vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source sinks
* A flipped follower holds sa near 0.4 V and lets I3 + I4 find its own level. The
* matched sink on sb then forces I4 - I3 = X. The two sinks exchange places on the
* chop phases, and sb gets the follower's current back from a matched PU.
xk1 dk1 df vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ moderate inversion at 50 uA, long because sb swings against sa
xk2 dk2 df vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsk1a dk1 ph2b sa vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsk1b dk1 ph1b sb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsk2a dk2 ph1b sa vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsk2b dk2 ph2b sb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xff df vff sa vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower
xffb df vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, one PU
xfsb sb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ returns the follower current to sb

* follower gate, a replica follower on a wide lvt diode
xfr1 vff vff vfr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfr2 vfr vfr vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 0.4 V at 5 uA
xfrb vff vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* isq diode, eight units so the filter copy is one of them
* The gates hang on a follower about 0.4 V below os. A plain pfet diode would hold os
* near 0.8 V, too low for the signal pair at its peak current.
xmq1 os gq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq2 os gq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq3 os gq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq4 os gq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq5 os gq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq6 os gq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq7 os gq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq8 os gq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlsf vdd os gq vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets os near ga at the 20 uA point
xlsb gq vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA follower bias

* power-down clamps, isq diode and sinks off
xpdq gq en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpdk df enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* feedforward across the follower
* Without it the follower pole and os form a 250 MHz pair with a damping near 0.2,
* and isq rings to twice its step. 800 fF lets gq follow os directly at that frequency.
xcff os gq sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends kowtr_squarer
