KOWTR squarer step response at fixed bias
* IB = 14.14 uA as at the 20 uA point. X steps from 10 to 30 uA with 2 ns edges,
* isq/8 is read at iq.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param ib=14.14u
.include $ROOT/benches/squarer_harness.inc

* PHASES
* The operating point is taken with ph1 and ph1b both high, which holds every bootstrap
* in its charging state with the feeds at zero. ph1b then falls at 5 ns and phase 1
* stays on.
vdrv vdrv 0 {vdd}
va1 a1 0 0
va1b a1b 0 pwl(0 0 5n 0 7n {vdd})
va2 a2 0 {vdd}
va2b a2b 0 0
ra1 a1 a1r 1k
ra1b a1b a1br 1k
ra2 a2 a2r 1k
ra2b a2b a2br 1k
xi1 a1r 0 0 vdrv vdrv ph1 sky130_fd_sc_hd__inv_1
xi2 a1br 0 0 vdrv vdrv ph1b sky130_fd_sc_hd__inv_1
xi3 a2r 0 0 vdrv vdrv ph2 sky130_fd_sc_hd__inv_1
xi4 a2br 0 0 vdrv vdrv ph2b sky130_fd_sc_hd__inv_1

* INPUT STEP
ix 0 sb pwl(0 -10u 1u -10u 1.002u -30u)

.control
save i(vmq)
tran 0.05n 2u
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata sqstep.txt i(vmq)
.endc
.end
