* BENCH FIXTURE
* Expects .param amp freq tsig ten fchop before it is included. The current source
* is the oscillator's replica output (1 Mohm with 0.1 pF), the reference is a
* pfet copy from the measured vdd, and every logic input passes a kit inverter
* fed from 1 kohm with 2 ns edges. The kit cells run from their own supply so
* that vdd carries only the converter.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* STEP CONTROL
* The clock generator's logic nodes hold a few fC, below ngspice's default charge
* tolerance of 10 fC, so the step control did not follow their edges, and at a 3 ns
* step (and at 1 ns with the input a quarter period later) the input rotation lost
* its token at ff_hot. 0.1 fC brings those edges under control.
.option chgtol=1e-16

* SUPPLIES
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* REFERENCE
vref vref 0 {vdd}
iref refg 0 pwl(0 0 {ten} 0 {ten+2n} 10u)
xrefd refg refg vref vref sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefc ibias refg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOGIC INPUTS
ven ens 0 pwl(0 {vdd} {ten} {vdd} {ten+2n} 0)
rens ens ensr 1k
xien ensr 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_1
vchop chs 0 pulse({vdd} 0 {0.25/fchop} 2n 2n {0.5/fchop-2n} {1/fchop})
rchop chs chsr 1k
xichop chsr 0 0 vdrv vdrv chop_clk sky130_fd_sc_hd__inv_1
vstat sts 0 {vdd}
rstat sts stsr 1k
xitest stsr 0 0 vdrv vdrv test_en sky130_fd_sc_hd__inv_1
xib0 stsr 0 0 vdrv vdrv b0 sky130_fd_sc_hd__inv_1
xib1 stsr 0 0 vdrv vdrv b1 sky130_fd_sc_hd__inv_1
xipol stsr 0 0 vdrv vdrv pol sky130_fd_sc_hd__inv_1

* INPUT SOURCE
* vms meters the ideal source's own current ahead of its 1 Mohm and 0.1 pF. Errors
* are taken against it. vmi meters the pin, which also carries the converter's kickback.
isig 0 nsig sin(0 {amp} {freq} {tsig})
vms nsig nsrc 0
rsrc nsrc 0 1meg
csrc nsrc 0 0.1p
vmi nsrc iin 0

* OUTPUT LOAD
* The amplitude loop's input is an nfet_01v8 diode.
vmo iout nload 0
xload nload nload 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONVERTER
.include $ROOT/ip/kowtr.spice
xdut vdd 0 iin iout ibias en chop_clk test_en b0 b1 pol kowtr
