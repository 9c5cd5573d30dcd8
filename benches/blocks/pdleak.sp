KOWTR filter chain leaves powered down: supply current of bias, filter, feedback mirror and output
.include $CORNER_INC
.include $ROOT/ip/kowtr_lpf.spice
.include $ROOT/ip/kowtr_fbmirror.spice
.include $ROOT/ip/kowtr_output.spice
.include $ROOT/ip/kowtr_bias.spice
.include $ROOT/ip/kowtr_clkgen.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* vdd carries only the four leaves. The clock generator and the reference copy have
* supplies of their own.
vdd vdd 0 {vdd}
vclk vclk 0 {vdd}
vdrv vdrv 0 {vdd}
vrs vrs 0 {vdd}

* REFERENCE, OFF WITH EN
iref refg 0 0
xrefd refg refg vrs vrs sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefc ibias refg vrs vrs sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOGIC INPUTS
ven ens 0 {vdd}
rens ens ensr 1k
xien ensr 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_1
vchop chs 0 pulse({vdd} 0 125n 2n 2n 248n 500n)
rchop chs chsr 1k
xichop chsr 0 0 vdrv vdrv chop_clk sky130_fd_sc_hd__inv_1

* SQUARER NODES AND OUTPUT LOAD
* The squarer's nodes are held at ground, the worst case for the unit switches.
vga ga 0 0
vgb gb 0 0
vos os 0 0
vmo iout nload 0
xload nload nload 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LEAVES
xbias vdd 0 ibias en enb vbn vbp vcp kowtr_bias
xclk vclk 0 chop_clk en ph1 ph1b ph2 ph2b r0 r0b r1 r1b r2 r2b kowtr_clkgen
xlpf vdd 0 iq vf vbn vbp en enb kowtr_lpf
xfb vdd vf ga gb os gout vcp ph1 ph1b ph2 ph2b kowtr_fbmirror
xout vdd 0 vf gout iout en vbn vcp kowtr_output

.control
save i(vdd) i(vga) i(vgb) i(vos) i(vmo)
tran 5n 4u
meas tran idd avg i(vdd) from=2u to=4u
meas tran iga avg i(vga) from=2u to=4u
meas tran igb avg i(vgb) from=2u to=4u
meas tran ios avg i(vos) from=2u to=4u
meas tran iout avg i(vmo) from=2u to=4u
let idd_off_na = -idd*1e9
let into_squarer_na = (iga + igb + ios)*1e9
let iout_off_na = iout*1e9
print idd_off_na into_squarer_na iout_off_na
.endc
.end
