.subckt kowtr_bias vdd vss ibias en enb vbn vbp vcp
* ENABLE BUFFER
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REFERENCE
* Two NU (nfet_01v8 w=2 l=2) take the 10 uA, so vbn sets 5 uA in every NU.
xnref1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsref ibias en vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-drop switch to the mirror line
xpdn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* PFET LINE
* One NU into a PU diode (pfet_01v8 w=4 l=2), so vbp sets 5 uA in every PU.
xnp1 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpup vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

* PFET CASCODE GATE
* The triode device above the diode leaves 0.37 to 0.49 V over the corners across every
* cascoded copy, and the diode runs at the density of the output cascode.
xncp vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcp1 cm vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcp2 vcp vcp cm vdd sky130_fd_pr__pfet_01v8 w=5.7 l=0.3 ad=1.653 as=1.653 pd=11.98 ps=11.98 $ 5 uA at the density of 14 uA in w=16
xpupc vcp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends kowtr_bias
