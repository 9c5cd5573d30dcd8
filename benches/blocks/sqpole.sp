KOWTR squarer pole from X to isq at the 20 uA point
* IB = 14.14 uA with X held at 20 uA and a 0.5 uA sine on top, phases held. The
* isq/8 amplitude at iq is read at each frequency against its value at 2 MHz. The
* mean of isq for the whole 20 uA sine (X = 40 uA peak) is then read at 24 MHz
* against 4 MHz, since only the mean reaches the filter. Last, with X held at 20 uA,
* 2 uA steps into both sa and sb move the sink gate df, and its overshoot over the
* settled step shows the follower's own damping. Run it at ss_hot.

.include $CORNER_INC
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/ip/kowtr_squarer.spice
.param ib=14.14u freq=2meg xo=-20u xa=0.5u td=1u hs=0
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

* SIGNAL
ix 0 sb sin({xo} {xa} {freq} {td})

* COMMON-MODE STEP
ihsa 0 sa pwl(0 0 1.5u 0 1.502u {hs} 2.5u {hs} 2.502u 0)
ihsb 0 sb pwl(0 0 1.5u 0 1.502u {hs} 2.5u {hs} 2.502u 0)

.control
set num_threads=1
set gains = ( )
foreach f 2e6 12e6 24e6 48e6 96e6 192e6
  alterparam freq = $f
  reset
  let tstop = 1.5e-6 + 2/$f
  let tb = 1.5e-6
  tran 0.05n $&tstop
  meas tran qmax max i(vmq) from=$&tb to=$&tstop
  meas tran qmin min i(vmq) from=$&tb to=$&tstop
  let g = qmax - qmin
  set gains = ( $gains "$&g" )
  destroy all
end

* mean isq of the full sine, over 1 us
alterparam xo = 0
alterparam xa = 40u
alterparam td = 0
set means = ( )
foreach f 4e6 24e6
  alterparam freq = $f
  reset
  tran 0.05n 2.5u
  meas tran qmean avg i(vmq) from=1.5u to=2.5u
  set means = ( $means "$&qmean" )
  destroy all
end

* hold step, df read against its settled levels before, during and after the step
alterparam xo = -20u
alterparam xa = 0
alterparam hs = 2u
reset
tran 0.05n 3.5u
meas tran dfa avg v(xsq.df) from=1.3u to=1.5u
meas tran dfb avg v(xsq.df) from=2.3u to=2.5u
meas tran dfc avg v(xsq.df) from=3.3u to=3.5u
meas tran dfup max v(xsq.df) from=1.5u to=2.5u
meas tran dfdn min v(xsq.df) from=2.5u to=3.5u
let up = 100*(dfup - dfb)/(dfb - dfa)
let down = 100*(dfc - dfdn)/(dfb - dfc)
set hold_s = ( "$&up" "$&down" )
let step_mv = 1000*(dfb - dfa)
set hold_mv = "$&step_mv"
destroy all

setplot const
compose means values $means
compose freqs values 2e6 12e6 24e6 48e6 96e6 192e6
compose gains values $gains
let rel = gains/gains[0]

* -3 dB point, interpolated in log frequency between the two readings around it
let squarer_pole_mhz = 0
let k = 1
while k < 6
  if squarer_pole_mhz = 0
    if rel[k] < 0.7071
      let x = (rel[k - 1] - 0.7071)/(rel[k - 1] - rel[k])
      let squarer_pole_mhz = 1e-6*freqs[k - 1]*(freqs[k]/freqs[k - 1])^x
    end
  end
  let k = k + 1
end
let loss_24m_pct = 100*(1 - rel[2])
let loss_48m_pct = 100*(1 - rel[3])
let gain_2m = 8*gains[0]/1e-6
let mean_24m_vs_4m_pct = 100*(means[1]/means[0] - 1)
compose holds values $hold_s
let hold_df_step_mv = $hold_mv
let hold_overshoot_up_pct = holds[0]
let hold_overshoot_down_pct = holds[1]
print squarer_pole_mhz loss_24m_pct loss_48m_pct gain_2m mean_24m_vs_4m_pct
print hold_df_step_mv hold_overshoot_up_pct hold_overshoot_down_pct
.endc
.end
