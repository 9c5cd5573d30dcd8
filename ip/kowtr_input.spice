.subckt kowtr_input vdd vss iin sb vbn enb r0 r0b r1 r1b r2 r2b
* INPUT
* I0 = 30 uA is pulled from iin, one of three pfet units is the diode and carries
* I0 - iin, the other two copy it into sb, and twelve NU take 2*I0 back there, so
* that only X = -2*iin reaches the loop.
* The copies drive sb directly. A cascode does not fit under a 1 V pfet threshold, and
* without it the copies already sit within 0.2 V of the diode's drain voltage.

* I0 sink, six NU
xni0a iin vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xni0b iin vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xni0c iin vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xni0d iin vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xni0e iin vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xni0f iin vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* supply switch
* The pin floats in power-down and would turn the units on, so their common source
* is opened. It is shared, so it does not touch the unit ratio.
xsw vin enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 mV at 90 uA

* rotating units, gates on iin
xu0 d0 iin vin vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ pin pole above 250 MHz at the 10 uA trough
xu1 d1 iin vin vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xu2 d2 iin vin vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* role switches, rk high makes unit k the diode
xsd0 d0 r0b iin vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsd1 d1 r1b iin vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsd2 d2 r2b iin vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsc0 d0 r0 sb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsc1 d1 r1 sb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsc2 d2 r2 sb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* 2*I0 taken back at sb, twelve NU
xb0 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb4 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb5 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb6 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb7 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb8 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb9 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb10 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb11 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kowtr_input
