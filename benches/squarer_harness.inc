* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
ibn vdd vbn 5u
xnb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 5u
xpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FEEDBACK MIRROR FEEDS
* They rise only after the operating point, which is taken with every drain switch
* open, and after the first chop edge has closed one set of switches.
iga vdd ga pwl(0 0 10n 0 20n {ib})
igb vdd gb pwl(0 0 10n 0 20n {ib})
ios vdd os pwl(0 0 10n 0 20n {2*ib})

xsq vdd 0 ga gb os iq sa sb vbn vbp en enb ph1 ph1b ph2 ph2b kowtr_squarer

* ISQ/8 READ-OUT, loaded like the filter fold
vmq iq iqd 0
xnd iqd iqd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
