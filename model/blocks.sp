KOWTR filter, feedback mirror, output and input at their operating point, for the model
* The loop is opened at the squarer: iq is a DC current at the 20 uA point (IF = 0.884 uA),
* and ga, gb and os sit at the squarer's loop-gate levels. The chop and rotation lines are
* held still by kit inverters, and each figure is the mean of the two chop phases.
*   IF      is read at the mirror's vf pin, which carries F's drain current alone
*   G, M    are iout and IB = (ga + gb + os)/4 over IF
*   fold    and Ic/8 come from two points of iq, since IF = fold*iq - Ic/8
*   tau     is 1/(2 pi f) at the -3 dB point of iout over iq (the pin current at vf
*           also carries the mirror's gate charge)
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
* Phase A closes the ph1 switches, phase B the ph2 ones. Unit 0 of the input is the
* diode and units 1 and 2 copy into sb.
ven ens 0 0
va1 a1 0 {vdd}
va2 a2 0 0
vr r 0 0
vrb rb 0 {vdd}
rens ens ensr 1k
ra1 a1 a1r 1k
ra2 a2 a2r 1k
rr r rr 1k
rrb rb rbr 1k
xien ensr 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_1
xiph1 a1r 0 0 vdrv vdrv ph1 sky130_fd_sc_hd__inv_1
xiph1b a2r 0 0 vdrv vdrv ph1b sky130_fd_sc_hd__inv_1
xiph2 a2r 0 0 vdrv vdrv ph2 sky130_fd_sc_hd__inv_1
xiph2b a1r 0 0 vdrv vdrv ph2b sky130_fd_sc_hd__inv_1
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

.control
* Values pass from one analysis to the next as control variables.
op
let vh = v(vdrv)
set vh = "$&vh"
set if_a = "$&i(vmf)"
let ib = (i(vga) + i(vgb) + i(vos))/4
set ib_a = "$&ib"
set out_a = "$&i(vmo)"
set x_0 = "$&i(vsb)"

* phase B
alter @va1[dc] = 0
alter @va2[dc] = $vh
op
set if_b = "$&i(vmf)"
let ib = (i(vga) + i(vgb) + i(vos))/4
set ib_b = "$&ib"
set out_b = "$&i(vmo)"

* phase A at 0.9*iq0
alter @va1[dc] = $vh
alter @va2[dc] = 0
let iq1 = 0.9*(0.8839e-6 + 0.5e-6/8)
alter @iiq[dc] = iq1
op
set if_c = "$&i(vmf)"

* TAU, phase A at iq0
alter @iiq[dc] = 0.8839e-6 + 0.5e-6/8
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
let if0 = ($if_a + $if_b)/2
let g_over_if = ($out_a + $out_b)/(2*if0)
let ib_over_if = ($ib_a + $ib_b)/(2*if0)
let fold_ratio = ($if_a - $if_c)/(0.1*iq0)
let ic8_na = 1e9*(fold_ratio*iq0 - $if_a)
let if_ua = 1e6*if0
let tau_us = 1e6/(2*pi*$f_pole)
let kin_mean = $kin_lo/$weights
let loss_16m_20u_pct = 100*(1 - $kin_hi/$kin_lo)
let x_mean_ua = 1e6*$x_0
print g_over_if ib_over_if fold_ratio ic8_na if_ua tau_us kin_mean loss_16m_20u_pct x_mean_ua
.endc
.end
