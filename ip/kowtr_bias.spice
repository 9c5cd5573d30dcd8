.subckt kowtr_bias vdd vss ibias en enb vbn vbp vcp
* BIAS
* vbn sets 5 uA in NU (nfet_01v8 w=2 l=2), vbp sets 5 uA in PU (pfet_01v8 w=4 l=2)

* enable buffer
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference diode, two NU for the 10 uA at ibias
xnref1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsref ibias en vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-drop switch to the mirror line
xpdn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* pfet line, one NU into a PU diode
xnp1 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpup vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* pfet cascode gate
* Set about one PU gate drop plus one cascode drop below vdd, so cascoded copies see the diode's drain voltage.
xncp vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcp1 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ long for the extra drop
xpupc vcp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends kowtr_bias
