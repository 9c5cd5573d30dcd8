KOWTR squarer law and converged RMS error
* The converter settles where IB = 2*(mean(isq) - Ic), isq read at iq as 8*i(vmq).
* For each point that IB is found by a secant of at most 8 steps, and the converged
* error IB/Irms - 1 is printed with the fitted Ic and with Ic = 0. A sine of peak pk
* (X = 2*iin) is held at its 24 phase points. Points k and 11 - k of a half period
* have the same level, so each of the 12 distinct levels is held once. A test-mode
* square of code sq holds X = +2*sq and -2*sq. Phase 1 stays on after the first edge.
* Node levels are the settled ones at the end of each level.
* The feeds are the real feedback mirror and a copy of the input block's 2*I0 return
* (see the harness). At both peak levels of the 5 and 20 uA sines the converged run
* also gives the highest loop gate, the lowest source, each IB unit's drain-source
* voltage and its current against the saturated copy, each sink's source, drain and
* current, and the return's level and current. row_pct sets I3 - I4 against X with
* every cause in it (units included), sink_row_pct the sinks and the return alone.

.include $CORNER_INC
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/ip/kowtr_squarer.spice
.include $ROOT/ip/kowtr_fbmirror.spice
.param ib=3.54u pk=5u sq=0
.include $ROOT/benches/squarer_feeds.inc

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

* Device currents need a save list, which then has to name every vector the runs read.
.save v(ga) v(gb) v(sa) v(sb) v(os) v(vddm) i(vmq) v(xfb.u1) v(xfb.u2) v(xfb.u3) v(xfb.u4)
+ v(xsq.dk1) v(xsq.dk2) i(vmga) i(vmgb) i(vmos) i(vgar) i(vgbr) i(vosr) i(vmr) i(vrr)
+ @m.xsq.xml3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xsq.xml4.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xsq.xk1.msky130_fd_pr__nfet_01v8[id] @m.xsq.xk2.msky130_fd_pr__nfet_01v8[id]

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
set peak_values = ( )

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
    set pk_s = "$&pkv"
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


    * headroom at the two peak levels of the 5 and 20 uA sines, from the converged run
    if $mode = 0
      if $caseid = 0 or $caseid = 4
        foreach level 0 11
          let tb = $t0 + ($level + 1)*$hold - 50e-9
          let te = $t0 + ($level + 1)*$hold - 2e-9
          if $level = 0
            let xlev = 2*$pk_s*0.991445
          else
            let xlev = -2*$pk_s*0.991445
          end
          meas tran hga avg v(ga) from=$&tb to=$&te
          meas tran hgb avg v(gb) from=$&tb to=$&te
          meas tran hsa avg v(sa) from=$&tb to=$&te
          meas tran hsb avg v(sb) from=$&tb to=$&te
          meas tran hvdd avg v(vddm) from=$&tb to=$&te
          meas tran hu1 avg v(xfb.u1) from=$&tb to=$&te
          meas tran hu2 avg v(xfb.u2) from=$&tb to=$&te
          meas tran hu3 avg v(xfb.u3) from=$&tb to=$&te
          meas tran hu4 avg v(xfb.u4) from=$&tb to=$&te
          meas tran hda avg v(xsq.dk1) from=$&tb to=$&te
          meas tran hdb avg v(xsq.dk2) from=$&tb to=$&te
          meas tran higa avg i(vmga) from=$&tb to=$&te
          meas tran higb avg i(vmgb) from=$&tb to=$&te
          meas tran hios avg i(vmos) from=$&tb to=$&te
          meas tran higr avg i(vgar) from=$&tb to=$&te
          meas tran hibr avg i(vgbr) from=$&tb to=$&te
          meas tran hiosr avg i(vosr) from=$&tb to=$&te
          meas tran hir avg i(vmr) from=$&tb to=$&te
          meas tran hirr avg i(vrr) from=$&tb to=$&te
          meas tran hi3 avg @m.xsq.xml3.msky130_fd_pr__nfet_01v8_lvt[id] from=$&tb to=$&te
          meas tran hi4 avg @m.xsq.xml4.msky130_fd_pr__nfet_01v8_lvt[id] from=$&tb to=$&te
          meas tran hka avg @m.xsq.xk1.msky130_fd_pr__nfet_01v8[id] from=$&tb to=$&te
          meas tran hkb avg @m.xsq.xk2.msky130_fd_pr__nfet_01v8[id] from=$&tb to=$&te
          let val = 100 + max(hga, hgb)
          set peak_values = ( $peak_values "$&val" )
          let val = 100 + min(hsa, hsb)
          set peak_values = ( $peak_values "$&val" )
          let val = 100 + hvdd - hu1
          set peak_values = ( $peak_values "$&val" )
          let val = 100 + hvdd - hu2
          set peak_values = ( $peak_values "$&val" )
          let val = 100 + hvdd - hu3
          set peak_values = ( $peak_values "$&val" )
          let val = 100 + hvdd - hu4
          set peak_values = ( $peak_values "$&val" )
          let val = 100 + 100*(higa/higr - 1)
          set peak_values = ( $peak_values "$&val" )
          let val = 100 + 100*(higb/hibr - 1)
          set peak_values = ( $peak_values "$&val" )
          let val = 100 + 100*(hios/hiosr - 1)
          set peak_values = ( $peak_values "$&val" )
          let val = 100 + hsa
          set peak_values = ( $peak_values "$&val" )
          let val = 100 + hda
          set peak_values = ( $peak_values "$&val" )
          let val = 100 + 1e6*hka
          set peak_values = ( $peak_values "$&val" )
          let val = 100 + hsb
          set peak_values = ( $peak_values "$&val" )
          let val = 100 + hdb
          set peak_values = ( $peak_values "$&val" )
          let val = 100 + 1e6*hkb
          set peak_values = ( $peak_values "$&val" )
          let val = 100 + hsb
          set peak_values = ( $peak_values "$&val" )
          let val = 100 + 1e6*hir
          set peak_values = ( $peak_values "$&val" )
          let val = 100 + 100*(hir/hirr - 1)
          set peak_values = ( $peak_values "$&val" )
          let val = 100 + 100*((hi3 - hi4)/xlev - 1)
          set peak_values = ( $peak_values "$&val" )
          let val = 100 + 100*(hka - hkb + hirr - hir)/xlev
          set peak_values = ( $peak_values "$&val" )
        end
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

* headroom at the X peaks, 100 taken off again as for the errors
compose peak values $peak_values
let peak = peak - 100
let pk5u_pos_gate_max_v = peak[0]
let pk5u_pos_source_min_v = peak[1]
let pk5u_pos_u1_vds_v = peak[2]
let pk5u_pos_u2_vds_v = peak[3]
let pk5u_pos_u3_vds_v = peak[4]
let pk5u_pos_u4_vds_v = peak[5]
let pk5u_pos_ga_unit_pct = peak[6]
let pk5u_pos_gb_unit_pct = peak[7]
let pk5u_pos_os_units_pct = peak[8]
let pk5u_pos_sink_sa_source_v = peak[9]
let pk5u_pos_sink_sa_drain_v = peak[10]
let pk5u_pos_sink_sa_ua = peak[11]
let pk5u_pos_sink_sb_source_v = peak[12]
let pk5u_pos_sink_sb_drain_v = peak[13]
let pk5u_pos_sink_sb_ua = peak[14]
let pk5u_pos_return_v = peak[15]
let pk5u_pos_return_ua = peak[16]
let pk5u_pos_return_pct = peak[17]
let pk5u_pos_row_pct = peak[18]
let pk5u_pos_sink_row_pct = peak[19]
let pk5u_neg_gate_max_v = peak[20]
let pk5u_neg_source_min_v = peak[21]
let pk5u_neg_u1_vds_v = peak[22]
let pk5u_neg_u2_vds_v = peak[23]
let pk5u_neg_u3_vds_v = peak[24]
let pk5u_neg_u4_vds_v = peak[25]
let pk5u_neg_ga_unit_pct = peak[26]
let pk5u_neg_gb_unit_pct = peak[27]
let pk5u_neg_os_units_pct = peak[28]
let pk5u_neg_sink_sa_source_v = peak[29]
let pk5u_neg_sink_sa_drain_v = peak[30]
let pk5u_neg_sink_sa_ua = peak[31]
let pk5u_neg_sink_sb_source_v = peak[32]
let pk5u_neg_sink_sb_drain_v = peak[33]
let pk5u_neg_sink_sb_ua = peak[34]
let pk5u_neg_return_v = peak[35]
let pk5u_neg_return_ua = peak[36]
let pk5u_neg_return_pct = peak[37]
let pk5u_neg_row_pct = peak[38]
let pk5u_neg_sink_row_pct = peak[39]
let pk20u_pos_gate_max_v = peak[40]
let pk20u_pos_source_min_v = peak[41]
let pk20u_pos_u1_vds_v = peak[42]
let pk20u_pos_u2_vds_v = peak[43]
let pk20u_pos_u3_vds_v = peak[44]
let pk20u_pos_u4_vds_v = peak[45]
let pk20u_pos_ga_unit_pct = peak[46]
let pk20u_pos_gb_unit_pct = peak[47]
let pk20u_pos_os_units_pct = peak[48]
let pk20u_pos_sink_sa_source_v = peak[49]
let pk20u_pos_sink_sa_drain_v = peak[50]
let pk20u_pos_sink_sa_ua = peak[51]
let pk20u_pos_sink_sb_source_v = peak[52]
let pk20u_pos_sink_sb_drain_v = peak[53]
let pk20u_pos_sink_sb_ua = peak[54]
let pk20u_pos_return_v = peak[55]
let pk20u_pos_return_ua = peak[56]
let pk20u_pos_return_pct = peak[57]
let pk20u_pos_row_pct = peak[58]
let pk20u_pos_sink_row_pct = peak[59]
let pk20u_neg_gate_max_v = peak[60]
let pk20u_neg_source_min_v = peak[61]
let pk20u_neg_u1_vds_v = peak[62]
let pk20u_neg_u2_vds_v = peak[63]
let pk20u_neg_u3_vds_v = peak[64]
let pk20u_neg_u4_vds_v = peak[65]
let pk20u_neg_ga_unit_pct = peak[66]
let pk20u_neg_gb_unit_pct = peak[67]
let pk20u_neg_os_units_pct = peak[68]
let pk20u_neg_sink_sa_source_v = peak[69]
let pk20u_neg_sink_sa_drain_v = peak[70]
let pk20u_neg_sink_sa_ua = peak[71]
let pk20u_neg_sink_sb_source_v = peak[72]
let pk20u_neg_sink_sb_drain_v = peak[73]
let pk20u_neg_sink_sb_ua = peak[74]
let pk20u_neg_return_v = peak[75]
let pk20u_neg_return_ua = peak[76]
let pk20u_neg_return_pct = peak[77]
let pk20u_neg_row_pct = peak[78]
let pk20u_neg_sink_row_pct = peak[79]
print pk5u_pos_gate_max_v pk5u_pos_source_min_v pk5u_pos_u1_vds_v pk5u_pos_u2_vds_v pk5u_pos_u3_vds_v pk5u_pos_u4_vds_v pk5u_pos_ga_unit_pct
print pk5u_pos_gb_unit_pct pk5u_pos_os_units_pct pk5u_pos_sink_sa_source_v pk5u_pos_sink_sa_drain_v pk5u_pos_sink_sa_ua pk5u_pos_sink_sb_source_v pk5u_pos_sink_sb_drain_v
print pk5u_pos_sink_sb_ua pk5u_pos_return_v pk5u_pos_return_ua pk5u_pos_return_pct pk5u_pos_row_pct pk5u_pos_sink_row_pct
print pk5u_neg_gate_max_v pk5u_neg_source_min_v pk5u_neg_u1_vds_v pk5u_neg_u2_vds_v pk5u_neg_u3_vds_v pk5u_neg_u4_vds_v pk5u_neg_ga_unit_pct
print pk5u_neg_gb_unit_pct pk5u_neg_os_units_pct pk5u_neg_sink_sa_source_v pk5u_neg_sink_sa_drain_v pk5u_neg_sink_sa_ua pk5u_neg_sink_sb_source_v pk5u_neg_sink_sb_drain_v
print pk5u_neg_sink_sb_ua pk5u_neg_return_v pk5u_neg_return_ua pk5u_neg_return_pct pk5u_neg_row_pct pk5u_neg_sink_row_pct
print pk20u_pos_gate_max_v pk20u_pos_source_min_v pk20u_pos_u1_vds_v pk20u_pos_u2_vds_v pk20u_pos_u3_vds_v pk20u_pos_u4_vds_v pk20u_pos_ga_unit_pct
print pk20u_pos_gb_unit_pct pk20u_pos_os_units_pct pk20u_pos_sink_sa_source_v pk20u_pos_sink_sa_drain_v pk20u_pos_sink_sa_ua pk20u_pos_sink_sb_source_v pk20u_pos_sink_sb_drain_v
print pk20u_pos_sink_sb_ua pk20u_pos_return_v pk20u_pos_return_ua pk20u_pos_return_pct pk20u_pos_row_pct pk20u_pos_sink_row_pct
print pk20u_neg_gate_max_v pk20u_neg_source_min_v pk20u_neg_u1_vds_v pk20u_neg_u2_vds_v pk20u_neg_u3_vds_v pk20u_neg_u4_vds_v pk20u_neg_ga_unit_pct
print pk20u_neg_gb_unit_pct pk20u_neg_os_units_pct pk20u_neg_sink_sa_source_v pk20u_neg_sink_sa_drain_v pk20u_neg_sink_sa_ua pk20u_neg_sink_sb_source_v pk20u_neg_sink_sb_drain_v
print pk20u_neg_sink_sb_ua pk20u_neg_return_v pk20u_neg_return_ua pk20u_neg_return_pct pk20u_neg_row_pct pk20u_neg_sink_row_pct
.endc
.end
