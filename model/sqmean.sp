KOWTR squarer mean isq for the model's law fit
* A sine of peak pk (X = 2*iin) is held at its 24 phase points, as in the squarer law
* bench, at a fixed IB. Each peak runs at IB = Irms and at 1.2*Irms, so that the fit
* can tell the excess current from the gain. Mean isq is 8*i(vmq) over the 12 levels.

.include $SIGNOFF_HEADER
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $SIGNOFF_NETLIST
.param ib=3.54u pk=5u
.include $ROOT/benches/squarer_harness.inc

* PHASES
* The operating point is taken with ph1 and ph1b both high, which holds every bootstrap
* in its charging state. ph1b then falls at 5 ns and phase 1 stays on.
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

* SINE LEVELS
* The peak level is held for 1.2 us while the sum-node servo comes out of the start,
* then every level for 200 ns in falling and then rising magnitude.
ix 0 sb pwl(0 {2*pk*0.991445} 1200n {2*pk*0.991445} 1202n {2*pk*0.923880} 1400n {2*pk*0.923880}
+ 1402n {2*pk*0.793353} 1600n {2*pk*0.793353} 1602n {2*pk*0.608761} 1800n {2*pk*0.608761} 1802n
+ {2*pk*0.382683} 2000n {2*pk*0.382683} 2002n {2*pk*0.130526} 2200n {2*pk*0.130526} 2202n
+ {2*pk*-0.130526} 2400n {2*pk*-0.130526} 2402n {2*pk*-0.382683} 2600n {2*pk*-0.382683} 2602n
+ {2*pk*-0.608761} 2800n {2*pk*-0.608761} 2802n {2*pk*-0.793353} 3000n {2*pk*-0.793353} 3002n
+ {2*pk*-0.923880} 3200n {2*pk*-0.923880} 3202n {2*pk*-0.991445})

.control
option maxstep=1n
set hold = 200e-9
set t0 = 1000e-9
set means = ( )

foreach point 0 1 2 3 4 5
  compose peaks values 5e-6 5e-6 10e-6 10e-6 20e-6 20e-6
  compose scales values 1 1.2 1 1.2 1 1.2
  let pkv = peaks[$point]
  let ibv = scales[$point]*pkv/sqrt(2)
  alterparam pk = $&pkv
  alterparam ib = $&ibv
  reset
  tran 0.5n 3.4u
  let total = 0
  let k = 0
  while k < 12
    let tb = $t0 + (k + 1)*$hold - 50e-9
    let te = $t0 + (k + 1)*$hold - 2e-9
    meas tran mlev avg i(vmq) from=$&tb to=$&te
    let total = total + 8*mlev
    let k = k + 1
  end
  let mean_ua = 1e6*total/12
  set means = ( $means "$&mean_ua" )
  destroy all
end

setplot const
compose isq values $means
compose peaks values 5 5 10 10 20 20
compose scales values 1 1.2 1 1.2 1 1.2
let ibs = scales*peaks/sqrt(2)
let sq_pk0_ua = peaks[0]
let sq_ib0_ua = ibs[0]
let sq_isq0_ua = isq[0]
let sq_pk1_ua = peaks[1]
let sq_ib1_ua = ibs[1]
let sq_isq1_ua = isq[1]
let sq_pk2_ua = peaks[2]
let sq_ib2_ua = ibs[2]
let sq_isq2_ua = isq[2]
let sq_pk3_ua = peaks[3]
let sq_ib3_ua = ibs[3]
let sq_isq3_ua = isq[3]
let sq_pk4_ua = peaks[4]
let sq_ib4_ua = ibs[4]
let sq_isq4_ua = isq[4]
let sq_pk5_ua = peaks[5]
let sq_ib5_ua = ibs[5]
let sq_isq5_ua = isq[5]
print sq_pk0_ua sq_ib0_ua sq_isq0_ua sq_pk1_ua sq_ib1_ua sq_isq1_ua sq_pk2_ua sq_ib2_ua sq_isq2_ua
print sq_pk3_ua sq_ib3_ua sq_isq3_ua sq_pk4_ua sq_ib4_ua sq_isq4_ua sq_pk5_ua sq_ib5_ua sq_isq5_ua
.endc
.end
