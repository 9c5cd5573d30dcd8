KOWTR squarer chop-edge charge
* The squarer runs at fixed IB = Irms with a 16 MHz sine of X = 2*iin, chopped at
* 2 MHz by the clock generator, so that every chop edge meets the same signal phase.
* Mean isq over four chop periods is set against the same run with the phases held
* after one edge. The difference gives the isq charge per edge and its share of isq,
* with the edge at a zero crossing of X and at its peak.

.include $CORNER_INC
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/ip/kowtr_squarer.spice
.include $ROOT/ip/kowtr_clkgen.spice
.param ib=3.5355u pk=5u ph=0 width=248n
.include $ROOT/benches/squarer_harness.inc

* CHOP CLOCK
* The clock generator runs from its own supply, so i(vdd) holds the squarer, its feeds
* and the two bias diodes only.
* A width of a whole second leaves a single edge at 1 ns, which closes one set of
* switches before the feeds rise and then holds the phases.
vdrv vdrv 0 {vdd}
vck ckin 0 pulse(0 {vdd} 1n 2n 2n {width} 500n)
rck ckin ckr 1k
xick ckr 0 0 vdrv vdrv chop_clk sky130_fd_sc_hd__inv_1
xclk vdrv 0 chop_clk en ph1 ph1b ph2 ph2b r0 r0b r1 r1b r2 r2b kowtr_clkgen

* SIGNAL
ix 0 sb sin(0 {2*pk} 16meg 0 0 {ph})

.control
set num_threads=1
option maxstep=0.5n

* instant of each chop edge, the middle of the non-overlap gap
tran 0.1n 800n
meas tran t1a when v(ph1)=0.9 fall=1 from=500n
meas tran t1b when v(ph2)=0.9 rise=1 from=500n
meas tran t2a when v(ph2)=0.9 fall=1 from=500n
meas tran t2b when v(ph1)=0.9 rise=1 from=500n
let edge_a = (t1a + t1b)/2
let edge_b = (t2a + t2b)/2
let gap_ns = 1e9*max(t1b - t1a, t2b - t2a)
let skew_ns = 1e9*(edge_b - edge_a - 250e-9)
set edge_s = "$&edge_a"
set gap_s = "$&gap_ns"
set skew_s = "$&skew_ns"
destroy all

set results = ( )
set supplies = ( )
foreach peak 5e-6 20e-6
  foreach place 0 90
    foreach width 248e-9 1
      let irms = $peak/sqrt(2)
      let phase = $place - 360*16e6*$edge_s
      alterparam pk = $peak
      alterparam ib = $&irms
      alterparam ph = $&phase
      alterparam width = $width
      reset
      tran 0.1n 4.5u
      meas tran qmean avg i(vmq) from=2.5u to=4.5u
      set results = ( $results "$&qmean" )
      meas tran iddmean avg i(vdd) from=2.5u to=4.5u
      let iddpos = -iddmean
      set supplies = ( $supplies "$&iddpos" )
      destroy all
    end
  end
end

setplot const
compose mean values $results
compose supply values $supplies
* isq is eight times the iq current, and four chop periods hold eight edges
let edge_q_5u_zero_fc = 1e15*8*(mean[0] - mean[1])*2e-6/8
let edge_q_5u_peak_fc = 1e15*8*(mean[2] - mean[3])*2e-6/8
let edge_q_20u_zero_fc = 1e15*8*(mean[4] - mean[5])*2e-6/8
let edge_q_20u_peak_fc = 1e15*8*(mean[6] - mean[7])*2e-6/8
let edge_5u_zero_pct = 100*(mean[0] - mean[1])/mean[1]
let edge_5u_peak_pct = 100*(mean[2] - mean[3])/mean[3]
let edge_20u_zero_pct = 100*(mean[4] - mean[5])/mean[5]
let edge_20u_peak_pct = 100*(mean[6] - mean[7])/mean[7]
* own supply at the 20 uA point, chopped, without the feeds (4*IB) and the bias diodes
let idd_20u_ua = 1e6*(supply[4] - 4*20e-6/sqrt(2) - 10e-6)
let isq_5u_ua = 8e6*mean[1]
let isq_20u_ua = 8e6*mean[5]
let gap_ns = $gap_s
let edge_skew_ns = $skew_s
print edge_q_5u_zero_fc edge_q_5u_peak_fc edge_q_20u_zero_fc edge_q_20u_peak_fc
print edge_5u_zero_pct edge_5u_peak_pct edge_20u_zero_pct edge_20u_peak_pct
print isq_5u_ua isq_20u_ua idd_20u_ua gap_ns edge_skew_ns
.endc
.end
