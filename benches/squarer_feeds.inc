* SUPPLIES AND BIAS
* The feedback mirror and the return have a supply of their own, so that i(vdd)
* holds the squarer and the two bias diodes only.
vdd vdd 0 {vdd}
vddm vddm 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
ibn vdd vbn 5u
xnb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 5u
xpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pfet cascode gate, as in the bias block
xncp vcp vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcp1 cm vcp vddm vddm sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcp2 vcp vcp cm vddm sky130_fd_pr__pfet_01v8 w=5.7 l=0.3 ad=1.653 as=1.653 pd=11.98 ps=11.98

* FEEDBACK MIRROR
* The filter diode takes IF = IB/16, so every unit gives IB. The feeds rise only after
* the operating point, which is taken with every drain switch open, and after the
* first chop edge has closed one set of switches. The meters sit between the mirror
* and the squarer nodes, and the G copy works into a fixed level.
ifd vf 0 pwl(0 0 10n 0 20n {ib/16})
xfb vddm vf gaf gbf osf gout vcp ph1 ph1b ph2 ph2b kowtr_fbmirror
vmga gaf ga 0
vmgb gbf gb 0
vmos osf os 0
vgout gout 0 0.9

* saturated copy
* A second mirror on the same vf, every output held at 0.9 V, gives each unit's
* current in saturation at the same gate voltage.
ifdr vf 0 pwl(0 0 10n 0 20n {ib/16})
xfbr vddm vf gar gbr osr goutr vcp ph1 ph1b ph2 ph2b kowtr_fbmirror
vgar gar 0 0.9
vgbr gbr 0 0.9
vosr osr 0 0.9
vgoutr goutr 0 0.9

* mirror gate hold
* The unit gates hold tens of picofarads, so IF alone would take microseconds to
* move vf, and the drains that leave saturation at the X peaks kick it through their
* gate-drain charge. A stiff bench-only current holds vf on a lone copy of the filter
* diode and its cascode at the same IF, following the 10 to 20 ns ramp of the feeds,
* so that every unit gives IB and only its drain level moves its current.
ifx vfx 0 {ib/16}
xfx fdx vfx vddm vddm sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfxc vfx vcp fdx vddm sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
vramp ramp 0 pwl(0 0 10n 0 20n 1)
bhold vf 0 i = 10m*(v(vf) - v(vddm) - v(ramp)*(v(vfx) - v(vddm)))

xsq vdd 0 ga gb os iq sa sb vbn vbp en enb ph1 ph1b ph2 ph2b kowtr_squarer

* 2*I0 RETURN
* The input block's return on sb, its diode fed with I0/8 for I0 = 2*IB + 3 uA. A
* copy with its drains held at the midpoint of sa and sb gives the return at the
* level sb keeps at X = 0, and sb is fed with that copy's current, so that X at sb
* carries only what the return loses or gains as sb swings.
ivn vddm vn pwl(0 0 10n 0 20n {(2*ib + 3u)/8})
xrnd vn vn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* return gate hold
* Eight return gates on vn take microseconds to charge from I0/8 at the 5 uA point,
* so vn is held like vf, on a lone diode at the same current.
ivnx vddm vnx pwl(0 0 10n 0 20n {(2*ib + 3u)/8})
xrnx vnx vnx 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
bvn vn 0 i = 10m*(v(vn) - v(vnx))
vmr sb rd 0
xr0 rd vn 0 0 sky130_fd_pr__nfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xr1 rd vn 0 0 sky130_fd_pr__nfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xr2 rd vn 0 0 sky130_fd_pr__nfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xr3 rd vn 0 0 sky130_fd_pr__nfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
brd rdm 0 v = (v(sa) + v(sb))/2
vrr rdm rdr 0
xrr0 rdr vn 0 0 sky130_fd_pr__nfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrr1 rdr vn 0 0 sky130_fd_pr__nfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrr2 rdr vn 0 0 sky130_fd_pr__nfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrr3 rdr vn 0 0 sky130_fd_pr__nfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
fret vddm sb vrr 1

* ISQ/8 READ-OUT, loaded like the filter fold
vmq iq iqd 0
xnd iqd iqd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
