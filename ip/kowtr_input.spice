.subckt kowtr_input vdd vss iin sb vf vbn vbp en enb r0 r0b r1 r1b r2 r2b
* PIN CASCODE
* The common-gate device holds the pin near 0.3 V and carries I0 - iin up to the
* mirror node g, so the source capacitance stays off g.
xcg g vcg iin vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ weak inversion at the trough for a low pin impedance
xcgb vcg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.4 uA
xcgd vcg vcg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the pin level
xcgc vcg vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcgoff vcg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pin clamp
* Takes the input current while I0 is still small after enable.
xclamp iin iin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L 0.1, so the boost below copies it about tenfold
xpdn iin enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ returns both halves of the signal to ground in power-down

* overload boost
* While the pin current passes I0 the class-A input clips and the clamp conducts. The
* squarer gives at most about 2*IB of isq once X passes 4*IB, so a loop that starts from
* the floor grows out of overload only slowly, and at ss_hot it had not settled after
* 20 us. A copy of the clamp pulls vf down while the input clips, which raises IB and I0
* until the clipping ends. It is off whenever I0 carries the peak, as in every settled
* reading of the specification's rows. The gain over the clamp is set by the clamp's
* size, not the boost's, because a wider boost also conducts at the settled signal
* peaks and moves the output (+1.8 % at 24 MHz, ss_hot, at W/L 4).
xboost vf iin vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 9.5 times the clamp's W/L, 9 fF on the pin

* MIRROR UNITS
* Unit k is the diode while rk is high and copies into sb while rkb is high. The
* two never overlap, because an overlap would short g to sb through the unit's drain.
xu0 u0 g vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xc0 d0 vcas u0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, keeps the unit drain level the same in both roles
xu1 u1 g vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xc1 d1 vcas u1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu2 u2 g vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xc2 d2 vcas u2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgoff g en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode gate, about 0.35 V of drain-source left to the units
xcasd vcas vcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follows the pfet threshold
xcasb vcas vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.3 uA from the NU line

* role switches
xsd0 d0 r0 g vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsc0 d0 r0b sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd1 d1 r1 g vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsc1 d1 r1b sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd2 d2 r2 g vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsc2 d2 r2b sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* I0 FROM IB
* Four copies of the filter diode F (pfet w=5 l=16) give 4*IF, and the quarter unit
* below scales it by eight, so I0 = 32*IF + floor = 2*IB + floor.
xf0 vn vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xf1 vn vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xf2 vn vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xf3 vn vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfloor vn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.4 uA, 3 uA of floor in I0
xnd vn vn vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ quarter unit
xnoff vn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* I0 sink at the pin and 2*I0 return at sb
xs0 iin vn vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xs1 iin vn vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xr0 sb vn vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xr1 sb vn vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xr2 sb vn vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xr3 sb vn vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends kowtr_input
