.subckt kowtr_output vdd vss vf gout iout en vbn vcp
* OUTPUT CASCODE
xoc iout vcf gout vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ holds gout near the drop of the IB units
* Every pair exchange in the mirror steps gout by about 1.5 mV while vcp moves less,
* which put a 2 ns spike on iout at each chop edge. The MIM holds gout through it.
xgoutc gout vdd sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ 8 pF, a 40 ns pole with the cascode's 0.2 mS

* CASCODE GATE FILTER
* vcp carries about 1.5 mV of the 8 MHz line from the bias line, and gout follows it,
* so the gout MIM turned it into output current. The cascode's gate is filtered here
* through two long nfets (160 to 310 kohm each over the corners) and a MIM, about 0.5 us.
* In power-down the nfets open and vcf is pulled to ground, because vcp goes to vdd
* there and the filter would otherwise start from 1.2 V, where the nfets barely conduct.
xcr1 vcp en vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcr2 vcm en vcf vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcfc vcf vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcpd vcf enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER-DOWN
* The pull-up on vf is 0.25 um long because a 0.15 um pfet leaks about 14 nA/um at
* ff 85 C, which would add to Ic/8.
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu vf en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FLOOR DETECTOR
* While the replica of IF is below the threshold sink, pre is high and the preset pulls
* vf down. This precharges vf after enable. The floor in the filter then holds IF above
* this threshold, so the preset stays off until the next enable.
xrep nc vf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one unit of the feedback mirror
xth1 nc vbn t1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ three in series sink 35 to 42 nA
xth2 t1 vbn t2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xth3 t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xncpd nc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp pre nc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdn pre nc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PRESET SINK, THREE NU
xps1 p1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps2 p1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps3 p1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsw vf pre p1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kowtr_output
