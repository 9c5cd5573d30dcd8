.subckt kowtr_output vdd vss vf gout iout en vbn vcp
* OUTPUT
* The G copy leaves through a cascode. In power-down vf is pulled to vdd. While
* IF is below about 30 nA (a unit replica under 0.5 uA) a 15 uA sink pulls vf
* down, which both precharges vf after enable and keeps the loop out of its zero state.

* output cascode
xoc iout vcp gout vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ holds gout near the 0.5 V drop of the IB units

* power-down
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu vf en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* floor detector
xrep nc vf vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ unit replica, 16*IF
xth nc vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.5 uA threshold
xncpd nc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp pre nc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdn pre nc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* preset sink, three NU
xps1 p1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps2 p1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps3 p1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsw vf pre p1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kowtr_output
