KOWTR filter chain: fold, Ic/8, feedback mirror and output, chopped by the clock generator
.include $CORNER_INC
.include $ROOT/ip/kowtr_lpf.spice
.include $ROOT/ip/kowtr_fbmirror.spice
.include $ROOT/ip/kowtr_output.spice
.include $ROOT/ip/kowtr_bias.spice
.include $ROOT/ip/kowtr_clkgen.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The leaves start powered down and are enabled at ton with a 20 uA input, an ideal
* squarer closing the loop on the measured IB. The output settles from the preset, and
* the ratios are taken over the last two microseconds of that settling. At tstep the
* squarer is replaced by a fixed iq a tenth above its mean, which gives tau. From toff the
* leaves are powered down again and enabled at ton2 with no input, so the loop rests on
* the preset until the input comes back at tin.
.param fchop=2meg fsig=16meg xpeak=40u icomp=0.5u
.param iqdc={0.8839u + icomp/8} ton=1u tstep=27u toff=39u ton2=41u tin=49u

* SUPPLIES
* vdd carries only the four leaves and the output current. The clock generator, the
* reference copy and the ideal iq have supplies of their own.
vdd vdd 0 {vdd}
vclk vclk 0 {vdd}
vdrv vdrv 0 {vdd}
vrs vrs 0 {vdd}
vq vq 0 {vdd}

* REFERENCE, A PFET COPY GATED BY EN
iref refg 0 pwl(0 0 {ton} 0 {ton+2n} 10u {toff} 10u {toff+2n} 0 {ton2} 0 {ton2+2n} 10u)
xrefd refg refg vrs vrs sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefc ibias refg vrs vrs sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOGIC INPUTS
ven ens 0 pwl(0 {vdd} {ton} {vdd} {ton+2n} 0 {toff} 0 {toff+2n} {vdd} {ton2} {vdd} {ton2+2n} 0)
rens ens ensr 1k
xien ensr 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_1
vchop chs 0 pulse({vdd} 0 {0.25/fchop} 2n 2n {0.5/fchop-2n} {1/fchop})
rchop chs chsr 1k
xichop chsr 0 0 vdrv vdrv chop_clk sky130_fd_sc_hd__inv_1

* IQ
* The ideal squarer rectifies where |X| > 4*IB and adds the moderate-inversion excess Ic,
* as the real one does, and gives nothing with no input. IB is a quarter of the four unit
* currents, filtered over 20 ns so that the chop edges do not reach it (nib reads in uA).
* Every change of branch is a ramp, to keep the time step clear of discontinuities.
.func isq(x, ib) {abs(x) <= 4*ib ? x*x/(8*ib) : abs(x) - 2*ib}
.func ramp(v) {min(max((v - 0.3*vdd)/(0.4*vdd), 0), 1)}
.func rise(t) {min(max(t/20n, 0), 1)}
bib 0 nib i = (i(vga) + i(vgb) + i(vos))/4
rib nib 0 1meg
cib nib 0 20f
biq vq qm i = time < tstep ? ramp(v(en))*(isq(xpeak*sin(2*pi*fsig*(time - ton)), max(v(nib)*1e-6, 1n)) + icomp)/8
+ : time < toff ? 1.1*iqdc
+ : time < tin ? ramp(v(en))*1.1*iqdc*(1 - rise(time - toff))
+ : (isq(xpeak*sin(2*pi*fsig*(time - tin)), max(v(nib)*1e-6, 1n)) + icomp*rise(time - tin))/8
vmq qm iq 0

* SQUARER NODES AND OUTPUT LOAD
vga ga 0 1.22
vgb gb 0 1.18
vos os 0 1.2
vmo iout nload 0
xload nload nload 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LEAVES
xbias vdd 0 ibias en enb vbn vbp vcp kowtr_bias
xclk vclk 0 chop_clk en ph1 ph1b ph2 ph2b r0 r0b r1 r1b r2 r2b kowtr_clkgen
xlpf vdd 0 iq vf vbn vbp en enb kowtr_lpf
xfb vdd vf ga gb os gout vcp ph1 ph1b ph2 ph2b kowtr_fbmirror
xout vdd 0 vf gout iout en vbn vcp kowtr_output

* WIRE LOADS
cw_vf vf 0 20f
cw_gout gout 0 10f
cw_iout iout 0 20f
cw_iq iq 0 10f

.control
save v(vdd) i(vdd) i(vmq) i(vga) i(vgb) i(vos) i(vmo) v(vf) v(iq) v(gout) v(xfb.fd) v(xfb.u1)
save @m.xfb.xf.msky130_fd_pr__pfet_01v8[id] @m.xlpf.xico.msky130_fd_pr__pfet_01v8[id]
save @m.xlpf.xfc1b.msky130_fd_pr__nfet_01v8[id] @m.xlpf.xfc2b.msky130_fd_pr__nfet_01v8[id]
tran 1n 69u 0 2n

let if = @m.xfb.xf.msky130_fd_pr__pfet_01v8[id]
let ic8 = @m.xlpf.xico.msky130_fd_pr__pfet_01v8[id]
let fold = @m.xlpf.xfc1b.msky130_fd_pr__nfet_01v8[id] + @m.xlpf.xfc2b.msky130_fd_pr__nfet_01v8[id]

* SETTLING FROM ENABLE
meas tran g_end avg i(vmo) from=25u to=27u
meas tran g_20 avg i(vmo) from=20.5u to=21u
meas tran g_15 avg i(vmo) from=15.5u to=16u
meas tran g_10 avg i(vmo) from=10.5u to=11u
let settle_err_pct = 100*(g_20/g_end - 1)
let settle15_err_pct = 100*(g_15/g_end - 1)
let settle10_err_pct = 100*(g_10/g_end - 1)
let iout_ua = g_end*1e6
print settle_err_pct settle15_err_pct settle10_err_pct iout_ua

* RATIOS OVER FOUR CHOP PERIODS
meas tran if_a avg if from=25u to=27u
meas tran iq_a avg i(vmq) from=25u to=27u
meas tran fold_a avg fold from=25u to=27u
meas tran ic8_a avg ic8 from=25u to=27u
meas tran ga_a avg i(vga) from=25u to=27u
meas tran gb_a avg i(vgb) from=25u to=27u
meas tran os_a avg i(vos) from=25u to=27u
meas tran idd_a avg i(vdd) from=25u to=27u
meas tran vdd_a avg v(vdd) from=25u to=27u
meas tran vf_a avg v(vf) from=25u to=27u
meas tran fd_a avg v(xfb.fd) from=25u to=27u
meas tran u1_a avg v(xfb.u1) from=25u to=27u
meas tran gout_a avg v(gout) from=25u to=27u
meas tran iqv_a avg v(iq) from=25u to=27u
let ib_over_if = (ga_a + gb_a + os_a)/(4*if_a)
let ib_ga_over_if = ga_a/if_a
let ib_gb_over_if = gb_a/if_a
let ib2_os_over_if = os_a/if_a
let g_over_if = g_end/if_a
let fold_ratio = fold_a/iq_a
let ic8_na = ic8_a*1e9
let if_ua = if_a*1e6
let ib_ua = (ga_a + gb_a + os_a)*0.25e6
let supply_ua = -idd_a*1e6
let vf_v = vf_a
let f_drop_v = vdd_a - fd_a
let unit_drop_v = vdd_a - u1_a
let gout_drop_v = vdd_a - gout_a
let iq_v = iqv_a
print ib_over_if ib_ga_over_if ib_gb_over_if ib2_os_over_if g_over_if fold_ratio ic8_na if_ua ib_ua supply_ua
print vf_v f_drop_v unit_drop_v gout_drop_v iq_v

* TAU FROM THE STEP OF IQ
meas tran iq_b avg i(vmq) from=30u to=38u
let if_step = fold_ratio*iq_b - ic8_a
let if_target = if_a + 0.632*(if_step - if_a)
meas tran t_tau when if=if_target cross=1 from=27u
let tau_us = (t_tau - 27u)*1e6
print tau_us

* FLOOR WITH NO INPUT, THEN START-UP
meas tran if_floor avg if from=46u to=49u
meas tran if_floor_min min if from=46u to=49u
meas tran if_floor_max max if from=46u to=49u
meas tran g_start avg i(vmo) from=68.5u to=69u
let if_floor_na = if_floor*1e9
let if_floor_min_na = if_floor_min*1e9
let if_floor_max_na = if_floor_max*1e9
let startup_err_pct = 100*(g_start/g_end - 1)
print if_floor_na if_floor_min_na if_floor_max_na startup_err_pct
.endc
.end
