KOWTR squarer alone, DC square law at the 20 uA point
* IB = 14.14 uA on ga and gb and 2*IB on os. X = +28.28 uA and then -28.28 uA at sb,
* each held until the sum-node servo has settled, with phase 1 held. isq/8 is read
* at iq into an nfet diode through a 0 V meter, and the law is printed against
* X^2/(8*IB) = 7.07 uA.

.param ib=14.14u x=28.28u

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
ibn vdd vbn 5u
xnb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 5u
xpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PHASES
* Both bootstrap sets charge during the operating point, with ph1 and ph1b high.
* Phase 1 begins at 5 ns and is held from then on.
vph1 ph1 0 {vdd}
vph1b ph1b 0 pwl(0 {vdd} 5n {vdd} 7n 0)
vph2 ph2 0 pwl(0 {vdd} 5n {vdd} 7n 0)
vph2b ph2b 0 pwl(0 0 5n 0 7n {vdd})

* FEEDS
* They rise only after the first edge has closed one set of drain switches.
iga vdd ga pwl(0 0 10n 0 20n {ib})
igb vdd gb pwl(0 0 10n 0 20n {ib})
ios vdd os pwl(0 0 10n 0 20n {2*ib})
ix 0 sb pwl(0 0 10n 0 20n {x} 1500n {x} 1502n {-x})

xsq vdd 0 ga gb os iq sa sb vbn vbp en enb ph1 ph1b ph2 ph2b kowtr_squarer

* ISQ/8 READ-OUT
vmq iq iqd 0
xnd iqd iqd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
option maxstep=1n
tran 0.5n 2500n
meas tran iq_plus avg i(vmq) from=1400n to=1498n
meas tran iq_minus avg i(vmq) from=2400n to=2498n
let isq_ua = 1e6*4*(iq_plus + iq_minus)
let law_pct = 100*(4*(iq_plus + iq_minus)/(28.28e-6^2/(8*14.14e-6)) - 1)
let asym_pct = 100*(iq_plus - iq_minus)/(iq_plus + iq_minus)
print isq_ua law_pct asym_pct
.endc
.end
