KOWTR filter, feedback mirror, output and input at their operating point, for the model
* The loop is opened at the squarer: iq is a DC current at the 20 uA point (IF = 0.884 uA),
* and ga, gb and os sit at the squarer's loop-gate levels. The clock generator chops the
* mirror at 2 MHz from the operating point on, and the ratios are means over 2 to 4 us,
* so that they carry the charge that the pair exchange moves.
*   IF      is read at the mirror's vf pin, which carries F's drain current
*   G, M    are iout and IB = (ga + gb + os)/4 over IF
*   fold    and Ic/8 are read in the filter, a schematic leaf
*   tau     is 1/(2 pi f) at the -3 dB point of iout over iq at the operating point
*           (the pin current at vf also carries the mirror's gate charge)
*   Kin     is X over the source current at 1 kHz, X being the current into sb, and
*           the input's loss is that of X at 16 MHz against 1 kHz, both over the sine

.include $SIGNOFF_HEADER
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $SIGNOFF_NETLIST
.param iq0={0.8839u + 0.5u/8}

* SUPPLIES
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vq vq 0 {vdd}

* REFERENCE, a pfet copy as in the converter benches
vref vref 0 {vdd}
iref refg 0 10u
xrefd refg refg vref vref sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefc ibias refg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOGIC LINES, each a kit inverter fed through 1 kohm
ven ens 0 0
vchop chs 0 pulse({vdd} 0 125n 2n 2n 248n 500n)
rens ens ensr 1k
rchop chs chsr 1k
xien ensr 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_1
xichop chsr 0 0 vdrv vdrv chop_clk sky130_fd_sc_hd__inv_1

* The input's rotation is held still, with unit 0 as the diode and units 1 and 2 copying
* into sb, because the clock generator's counter has no defined state at the operating
* point.
vr r 0 0
vrb rb 0 {vdd}
rr r rr 1k
rrb rb rbr 1k
xir0 rr 0 0 vdrv vdrv r0 sky130_fd_sc_hd__inv_1
xir0b rbr 0 0 vdrv vdrv r0b sky130_fd_sc_hd__inv_1
xir1 rbr 0 0 vdrv vdrv r1 sky130_fd_sc_hd__inv_1
xir1b rr 0 0 vdrv vdrv r1b sky130_fd_sc_hd__inv_1
xir2 rbr 0 0 vdrv vdrv r2 sky130_fd_sc_hd__inv_1
xir2b rr 0 0 vdrv vdrv r2b sky130_fd_sc_hd__inv_1

* FILTER INPUT, the squarer's isq/8 as a current with the squarer's output resistance
iiq vq iq dc {iq0} ac 0
riq vq iq 100meg

* SQUARER NODES, at their levels in the converter at 20 uA
vga ga 0 1.22
vgb gb 0 1.18
vos os 0 1.2

* INPUT SOURCE, the oscillator's replica output as in the converter benches
isig 0 nsig dc 0 ac 0
rsrc nsig 0 1meg
csrc nsig 0 0.1p
vsb sb 0 0.45

* OUTPUT LOAD
vmo iout nload 0
xload nload nload 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LEAVES, with the converter's wire loads on the nets they share
xbias vdd 0 ibias en enb vbn vbp vcp kowtr_bias
xclk vdd 0 chop_clk en ph1 ph1b ph2 ph2b q0 q0b q1 q1b q2 q2b kowtr_clkgen
xin vdd 0 nsig sb vf vbn vbp en enb r0 r0b r1 r1b r2 r2b kowtr_input
xlpf vdd 0 iq vf vbn vbp en enb kowtr_lpf
xfb vdd vfm ga gb os gout vcp ph1 ph1b ph2 ph2b kowtr_fbmirror
vmf vfm vf 0
xout vdd 0 vf gout iout en vbn vcp kowtr_output
cw_vf vf 0 30f
cw_gout gout 0 20f
cw_iq iq 0 15f
cw_iout iout 0 20f
cw_sb sb 0 15f
cw_iin nsig 0 30f
cw_ph1 ph1 0 40f
cw_ph1b ph1b 0 40f
cw_ph2 ph2 0 40f
cw_ph2b ph2b 0 40f

.control
* Values pass from one analysis to the next as control variables.
op
set x_0 = "$&i(vsb)"

* RATIOS UNDER CHOPPING
save all @m.xlpf.xico.msky130_fd_pr__pfet_01v8[id]
save @m.xlpf.xfc1b.msky130_fd_pr__nfet_01v8[id] @m.xlpf.xfc2b.msky130_fd_pr__nfet_01v8[id]
tran 1n 4u
let ic8 = @m.xlpf.xico.msky130_fd_pr__pfet_01v8[id]
let fold = @m.xlpf.xfc1b.msky130_fd_pr__nfet_01v8[id] + @m.xlpf.xfc2b.msky130_fd_pr__nfet_01v8[id]
let ib = (i(vga) + i(vgb) + i(vos))/4
meas tran if_m avg i(vmf) from=2u to=4u
meas tran ib_m avg ib from=2u to=4u
meas tran out_m avg i(vmo) from=2u to=4u
meas tran ic8_m avg ic8 from=2u to=4u
meas tran fold_m avg fold from=2u to=4u
set if_m = "$&if_m"
set ib_m = "$&ib_m"
set out_m = "$&out_m"
set ic8_m = "$&ic8_m"
set fold_m = "$&fold_m"

* TAU
alter @iiq[acmag] = 1
ac dec 40 100 10meg
let h = mag(i(vmo))
let h0 = h[0]
let hp = h0/sqrt(2)
meas ac f_pole when h=hp fall=1
set f_pole = "$&f_pole"

* INPUT
* X over the source current at 1 kHz and 16 MHz, at six pin levels of the 20 uA sine
* (15, 45 and 75 degrees of either sign), weighted by the square of the level as the
* squarer weighs them.
alter @iiq[acmag] = 0
alter @isig[acmag] = 1
set kin_lo = 0
set kin_hi = 0
set weights = 0
foreach level 0.258819 0.707107 0.965926 -0.258819 -0.707107 -0.965926
  let idc = 20e-6*$level
  alter @isig[dc] = idc
  ac dec 40 1k 100meg
  let hx = mag(i(vsb))
  meas ac hx_lo find hx at=1k
  meas ac hx_hi find hx at=16meg
  let w = $level*$level
  let sum_lo = $kin_lo + w*hx_lo
  let sum_hi = $kin_hi + w*hx_hi
  let sum_w = $weights + w
  set kin_lo = "$&sum_lo"
  set kin_hi = "$&sum_hi"
  set weights = "$&sum_w"
  destroy
end

* FIGURES
setplot const
let iq0 = 0.8839e-6 + 0.5e-6/8
let g_over_if = $out_m/$if_m
let ib_over_if = $ib_m/$if_m
let fold_ratio = $fold_m/iq0
let ic8_na = 1e9*$ic8_m
let if_ua = 1e6*$if_m
let tau_us = 1e6/(2*pi*$f_pole)
let kin_mean = $kin_lo/$weights
let loss_16m_20u_pct = 100*(1 - $kin_hi/$kin_lo)
let x_mean_ua = 1e6*$x_0
print g_over_if ib_over_if fold_ratio ic8_na if_ua tau_us kin_mean loss_16m_20u_pct x_mean_ua
.endc
.end
