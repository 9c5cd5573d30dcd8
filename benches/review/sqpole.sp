KOWTR squarer signal-node pole at the 20 uA point, ss 85 C 1.71 V
* IB = 14.14 uA and X is biased at 20 uA with a small signal on top. The small-signal
* isq gain X/(4*IB) is read through an isq unit copy.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../ip/kowtr_squarer.spice
.temp 85

vdd vdd 0 1.71
ibn vdd vbn 5u
xnb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 5u
xpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
iga vdd ga 14.14u
igb vdd gb 14.14u
ios vdd os 28.28u
ix 0 sb dc -20u ac 1
vph1 ph1 0 1.71
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 1.71
xsq vdd 0 ga gb os gq sa sb vbn vbp vdd 0 ph1 ph1b ph2 ph2b kowtr_squarer
xqc nq gq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmq nq nqd 0
xnd nqd nqd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
ac dec 50 1meg 3g
let gain = mag(i(vmq))
let g0 = gain[0]
let target = g0/sqrt(2)
meas ac squarer_pole_mhz when gain=target fall=1
let squarer_pole_mhz = squarer_pole_mhz/1e6
print squarer_pole_mhz
meas ac g24 find gain at=24meg
let loss_24m_pct = 100*(1 - g24/g0)
print loss_24m_pct
.endc
.end
