KOWTR squarer law and converged RMS error
* The converter settles where IB = 2*(mean(isq) - Ic), isq read at iq as 8*i(vmq).
* For each point that IB is found by a secant of at most 8 steps, and the converged
* error IB/Irms - 1 is printed with the fitted Ic and with Ic = 0. A sine of peak pk
* (X = 2*iin) is held at its 24 phase points. Points k and 11 - k of a half period
* have the same level, so each of the 12 distinct levels is held once. A test-mode
* square of code sq holds X = +2*sq and -2*sq. Phase 1 stays on after the first edge.
* Node levels are the settled ones at the end of each level.

.include $CORNER_INC
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/ip/kowtr_squarer.spice
.param ib=3.54u pk=5u sq=0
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

* SINE LEVELS
* The peak level comes first and is held for 1.2 us while the sum-node servo comes out
* of the start, which is slow where isq is small. Every later level is held for 200 ns,
* in falling and then rising magnitude, so that no step crosses the whole range.
ix 0 sb pwl(0 {2*pk*0.991445} 1200n {2*pk*0.991445} 1202n {2*pk*0.923880} 1400n {2*pk*0.923880}
+ 1402n {2*pk*0.793353} 1600n {2*pk*0.793353} 1602n {2*pk*0.608761} 1800n {2*pk*0.608761} 1802n
+ {2*pk*0.382683} 2000n {2*pk*0.382683} 2002n {2*pk*0.130526} 2200n {2*pk*0.130526} 2202n
+ {2*pk*-0.130526} 2400n {2*pk*-0.130526} 2402n {2*pk*-0.382683} 2600n {2*pk*-0.382683} 2602n
+ {2*pk*-0.608761} 2800n {2*pk*-0.608761} 2802n {2*pk*-0.793353} 3000n {2*pk*-0.793353} 3002n
+ {2*pk*-0.923880} 3200n {2*pk*-0.923880} 3202n {2*pk*-0.991445})

* SQUARE LEVELS
ixq 0 sb pwl(0 {2*sq} 1200n {2*sq} 1202n {-2*sq})

.control
set num_threads=1
option maxstep=1n
* Values that outlive a run are kept in shell variables, because every tran makes
* a new plot and vectors made in an older plot go out of sight.
set icfit = 0.49e-6
set hold = 200e-9
set t0 = 1000e-9
set errs_ic = ( )
set errs_0 = ( )
set gate_max = 0
set sb_min = 10
set sa_sum = 0
set os_err_max = 0

foreach caseid 0 1 2 3 4 5 6
  foreach mode 0 1
    compose peaks values 5e-6 7e-6 10e-6 14e-6 20e-6 5e-6 10e-6
    let pkv = peaks[$caseid]
    if $caseid < 5
      let irms = pkv/sqrt(2)
      let nlev = 12
      alterparam pk = $&pkv
      alterparam sq = 0
    else
      let irms = pkv
      let nlev = 2
      alterparam pk = 0
      alterparam sq = $&pkv
    end
    let tstop = $t0 + nlev*$hold
    if $mode = 0
      let icv = $icfit
    else
      let icv = 0
    end
    set irms_s = "$&irms"
    set nlev_s = "$&nlev"
    set tstop_s = "$&tstop"
    set icv_s = "$&icv"

    * secant on f(IB) = 2*(mean(isq) - Ic) - IB
    set ib_s = "$&irms"
    set ibprev_s = 0
    set fprev_s = 0
    set step = 0
    set done = 0
    while $done = 0
      alterparam ib = $ib_s
      reset
      tran 0.5n $tstop_s
      let total = 0
      let oserr = 0
      let gamax = 0
      let gbmax = 0
      let sbmin = 10
      let k = 0
      while k < $nlev_s
        let tb = $t0 + (k + 1)*$hold - 50e-9
        let te = $t0 + (k + 1)*$hold - 2e-9
        meas tran mlev avg i(vmq) from=$&tb to=$&te
        meas tran oslev avg v(os) from=$&tb to=$&te
        meas tran galev avg v(ga) from=$&tb to=$&te
        meas tran gblev avg v(gb) from=$&tb to=$&te
        meas tran sblev avg v(sb) from=$&tb to=$&te
        let gamax = max(gamax, galev)
        let gbmax = max(gbmax, gblev)
        let sbmin = min(sbmin, sblev)
        let total = total + 8*mlev
        let oserr = max(oserr, abs(oslev - (galev + gblev)/2))
        let k = k + 1
      end
      let f = 2*(total/$nlev_s - $icv_s) - $ib_s
      meas tran saavg avg v(sa) from=$t0 to=$tstop_s
      let step = $step + 1
      set step = "$&step"
      if abs(f) < 1e-4*$irms_s
        set done = 1
      end
      if $step >= 8
        set done = 1
      end
      if $done = 0
        if $step = 1
          let ibnext = $ib_s + f
        else
          let ibnext = $ib_s - f*($ib_s - $ibprev_s)/(f - $fprev_s)
        end
        set ibprev_s = $ib_s
        set fprev_s = "$&f"
        set ib_s = "$&ibnext"
      end
    end

    let gate_max = max($gate_max, max(gamax, gbmax))
    let sb_min = min($sb_min, sbmin)
    let sa_sum = $sa_sum + saavg
    let os_err_max = max($os_err_max, oserr)
    set gate_max = "$&gate_max"
    set sb_min = "$&sb_min"
    set sa_sum = "$&sa_sum"
    set os_err_max = "$&os_err_max"
    let errv = 100*($ib_s/$irms_s - 1)
    * compose would read a minus sign as a subtraction, so the list holds 100 + error
    let errp = 100 + errv
    if $mode = 0
      set errs_ic = ( $errs_ic "$&errp" )
    else
      set errs_0 = ( $errs_0 "$&errp" )
    end
    echo "case $caseid mode $mode steps $step error $&errv"
    destroy all
  end
end

setplot const
compose err_ic values $errs_ic
compose err_0 values $errs_0
let err_ic = err_ic - 100
let err_0 = err_0 - 100

* best single Ic for this corner over the sine points, linear between the two solutions
let best_ic = 0
let best_max = 1e9
let trial = 0
while trial <= 100
  let ict = trial*0.01e-6
  let worst = 0
  let c = 0
  while c < 5
    let worst = max(worst, abs(err_0[c] + (err_ic[c] - err_0[c])*ict/$icfit))
    let c = c + 1
  end
  if worst < best_max
    let best_max = worst
    let best_ic = ict
  end
  let trial = trial + 1
end

let ic_ua = $icfit*1e6
let law_5u_pct = err_ic[0]
let law_7u_pct = err_ic[1]
let law_10u_pct = err_ic[2]
let law_14u_pct = err_ic[3]
let law_20u_pct = err_ic[4]
let law_sq5_pct = err_ic[5]
let law_sq10_pct = err_ic[6]
let law_5u_ic0_pct = err_0[0]
let law_7u_ic0_pct = err_0[1]
let law_10u_ic0_pct = err_0[2]
let law_14u_ic0_pct = err_0[3]
let law_20u_ic0_pct = err_0[4]
let law_sq5_ic0_pct = err_0[5]
let law_sq10_ic0_pct = err_0[6]
let ic_corner_ua = best_ic*1e6
let ic_corner_max_pct = best_max
let gate_max_v = $gate_max
let sb_min_v = $sb_min
let sa_v = $sa_sum/14
let os_gate_max_mv = 1000*$os_err_max
print ic_ua law_5u_pct law_7u_pct law_10u_pct law_14u_pct law_20u_pct law_sq5_pct law_sq10_pct
print law_5u_ic0_pct law_7u_ic0_pct law_10u_ic0_pct law_14u_ic0_pct law_20u_ic0_pct law_sq5_ic0_pct law_sq10_ic0_pct
print ic_corner_ua ic_corner_max_pct gate_max_v sb_min_v sa_v os_gate_max_mv
.endc
.end
