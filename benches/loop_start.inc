* LOOP START
* Expects .param thold with the fixture's. A replica of F at the expected filter current,
* Irms/16 from the measured vdd, holds vf through an nfet switch until thold. The loop then
* starts near its final level, so the window holds the ripple and not the loop's own tail,
* which the settling rows judge.
irep vrep 0 {amp/sqrt(2)/16}
xrep vrep vrep vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one unit of F's size
erep vhold 0 vrep 0 1
vrel rel 0 pwl(0 {vdd} {thold} {vdd} {thold+2n} 0)
xrel vhold rel xdut.vf 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
