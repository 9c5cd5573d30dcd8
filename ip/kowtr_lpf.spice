.subckt kowtr_lpf vdd vss gq vf
* LOW-PASS FILTER
* A 1:8 copy of isq is pulled from vf, where the filter diode of the feedback
* mirror and C_AV average it. tau = C_AV/gm of that diode.

* isq/8 copy, one of the eight mq units
xqc nq gq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fold to a sink on vf
xnd nq nq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short, so its pole stays above the 48 MHz of isq
xnc vf nq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* C_AV, 30 pF against vdd, top plate on vf
xc1 vf vdd sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xc2 vf vdd sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xc3 vf vdd sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xc4 vf vdd sky130_fd_pr__cap_mim_m3_1 w=61 l=61
.ends kowtr_lpf
