KOWTR test mode, sequencer driving the DAC
* The tester clock runs at 2 MHz and start rises at 2.1 us. The 5 uA code is held
* from 2.5 to 22.5 us and the 10 uA code from 22.5 to 42.5 us, with flag on their
* last 5 us. The chop clock comes from the sequencer at 1 MHz. The run stops before
* the 15 uA code, which the ratio does not use.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param ten=0.2u

* SUPPLIES
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* REFERENCE
vref vref 0 {vdd}
iref refg 0 pwl(0 0 {ten} 0 {ten+2n} 10u)
xrefd refg refg vref vref sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefc ibias refg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TESTER
ven ens 0 pwl(0 {vdd} {ten} {vdd} {ten+2n} 0)
rens ens ensr 1k
xien ensr 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_1
vtclk tcs 0 pulse({vdd} 0 0 2n 2n 248n 500n)
rtclk tcs tcsr 1k
xitclk tcsr 0 0 vdrv vdrv tclk sky130_fd_sc_hd__inv_1
vtstart tss 0 pwl(0 {vdd} 2.1u {vdd} 2.102u 0)
rtstart tss tssr 1k
xitstart tssr 0 0 vdrv vdrv tstart sky130_fd_sc_hd__inv_1

* SEQUENCER
.include $ROOT/benches/seq_cosim.inc
xbte seq_test_en 0 0 vdrv vdrv test_en sky130_fd_sc_hd__buf_2
xbb0 seq_b0 0 0 vdrv vdrv b0 sky130_fd_sc_hd__buf_2
xbb1 seq_b1 0 0 vdrv vdrv b1 sky130_fd_sc_hd__buf_2
xbpol seq_pol 0 0 vdrv vdrv pol sky130_fd_sc_hd__buf_2
xbchop seq_chop_clk 0 0 vdrv vdrv chop_clk sky130_fd_sc_hd__buf_2

* INPUT PIN, oscillator replica idle
rsrc nsrc 0 1meg
csrc nsrc 0 0.1p
vmi nsrc iin 0

* OUTPUT LOAD
vmo iout nload 0
xload nload nload 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONVERTER
.include $ROOT/ip/kowtr.spice
xdut vdd 0 iin iout ibias en chop_clk test_en b0 b1 pol kowtr

* The operating point fails with the d_cosim sequencer and ends in a transient one.
* With KLU that transient one stalled for over 10 minutes, and with the gmin and source
* steps skipped two mismatch samples failed it. A 1e12 ohm shunt on every node lets KLU
* through at every corner and sample. ngspice cuts trtol to 1 for XSPICE devices, which
* is set back to the converter's own 7. Against the default solver the ratio moves by
* 0.1 % (1.9934 against 1.9957 at tt) in about a third less time.
.options xtrtol=7 rshunt=1e12

* The input here is a 1 MHz square wave, so the step limit is 10 ns. Against 3 ns the
* ratio moved from 1.99343 to 1.99329 at tt on the schematics, for 56 % of the CPU time.

.control
save i(vmi) i(vmo) v(test_en) v(xdut.r0) v(xdut.r1) v(xdut.r2)
tran 10n 42.5u
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata testmode.txt i(vmi) i(vmo) v(test_en) v(xdut.r0) v(xdut.r1) v(xdut.r2)
.endc
.end
