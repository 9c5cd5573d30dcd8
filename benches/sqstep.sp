KOWTR squarer step response at fixed bias
* IB = 14.14 uA as at the 20 uA point. X steps from 10 to 30 uA with 2 ns edges,
* isq is read through a copy loaded like the filter's.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param ib=14.14u

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
ibn vdd vbn 5u
xnb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 5u
xpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
iga vdd ga {ib}
igb vdd gb {ib}
ios vdd os {2*ib}

* PHASES HELD IN PHASE 1
vlo lo 0 0
vhi hi 0 {vdd}
rlo lo lor 1k
rhi hi hir 1k
xi1 hir 0 0 vdrv vdrv ph1b sky130_fd_sc_hd__inv_1
xi2 hir 0 0 vdrv vdrv ph2 sky130_fd_sc_hd__inv_1
xi3 lor 0 0 vdrv vdrv ph1 sky130_fd_sc_hd__inv_1
xi4 lor 0 0 vdrv vdrv ph2b sky130_fd_sc_hd__inv_1

* INPUT STEP
ix 0 sb pwl(0 -10u 1u -10u 1.002u -30u)

xsq vdd 0 ga gb os gq sa sb vbn vbp vdd 0 ph1 ph1b ph2 ph2b kowtr_squarer

* FILTER-LIKE LOAD
xqc nq gq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmq nq nqd 0
xnd nqd nqd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save i(vmq)
tran 0.05n 2u
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata sqstep.txt i(vmq)
.endc
.end
