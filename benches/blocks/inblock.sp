KOWTR input block: offsets per rotation state, rotation edges, Kin, X settling, pin current
.include $CORNER_INC
.include $ROOT/ip/kowtr_input.spice
.include $ROOT/ip/kowtr_clkgen.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Timeline (us): power-down to 1, enable at 1 with no input and IF at the 5 uA
* point, offsets over two rotation cycles from 8.627, a DC of -5 uA (the worst phase
* for the edges) from 14.7, 5 uA at 16 MHz from 20, then IF at the 20 uA point from
* 23.5 with 20 uA at 8 MHz from 24. The rotation steps at 1.627 us and every 1 us after.

.param ten=1u
.param if5={5u/sqrt(2)/16}
.param if20={20u/sqrt(2)/16}

* SUPPLIES
vdd vdd 0 {vdd}
vclk vclk 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref 0 {vdd}

* ENABLE AND CLOCK
ven ens 0 pwl(0 {vdd} {ten} {vdd} {ten+2n} 0)
rens ens ensr 1k
xien ensr 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_1
xienb en 0 0 vdrv vdrv enb sky130_fd_sc_hd__inv_1
vchop chs 0 pulse({vdd} 0 125n 2n 2n 248n 500n)
rchop chs chsr 1k
xichop chsr 0 0 vdrv vdrv chop_clk sky130_fd_sc_hd__inv_1
xclk vclk 0 chop_clk en ph1 ph1b ph2 ph2b r0 r0b r1 r1b r2 r2b kowtr_clkgen
cr0 r0 0 15f
cr1 r1 0 15f
cr2 r2 0 15f
cr0b r0b 0 15f
cr1b r1b 0 15f
cr2b r2b 0 15f

* BIAS LINES
* 5 uA PU and NU diodes, off in power-down, and the filter diode F carrying IF,
* all on their own supply so that vdd carries only the input.
ibp vbp 0 pwl(0 0 {ten} 0 {ten+2n} 5u)
xbp vbp vbp vref vref sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibn vref vbn pwl(0 0 {ten} 0 {ten+2n} 5u)
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
iff vf 0 pwl(0 0 {ten} 0 {ten+2n} {if5} 23.5u {if5} 23.502u {if20})
xfd vf vf vref vref sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
cvf vf 0 20f

* INPUT SOURCE
* Ideal current metered ahead of the source's own 1 Mohm and 0.1 pF, then the pin meter.
va16 a16 0 pwl(0 0 20u 0 20.002u 5u 23.5u 5u 23.502u 0)
va8 a8 0 pwl(0 0 24u 0 24.002u 20u)
vdc adc 0 pwl(0 0 14.7u 0 14.702u -5u 19.9u -5u 19.902u 0)
bsig 0 nsig i=v(a16)*sin(2*pi*16e6*time)+v(a8)*sin(2*pi*8e6*time)+v(adc)
vms nsig nsrc 0
rsrc nsrc 0 1meg
csrc nsrc 0 0.1p
vmp nsrc iin 0
cw iin 0 30f
bs8 s8 0 v=sin(2*pi*8e6*time)
bc8 c8 0 v=cos(2*pi*8e6*time)

* INPUT UNDER TEST
* sb is held at the squarer's source level, and X is the current into that source.
vsb sb 0 0.45
xin vdd 0 iin sb vf vbn vbp en enb r0 r0b r1 r1b r2 r2b kowtr_input

* Trapezoidal steps made the current into vsb alternate by several uA.
.option method=gear

.control
save i(vsb) i(vms) i(vmp) i(vdd) v(r0) v(r1) v(r2) v(iin) v(s8) v(c8)
tran 0.1n 27.7u 0 0.25n
let x = i(vsb)
let isrc = i(vms)
let ipin = i(vmp)
let hv = 0.9
let s0 = v(r0) gt hv
let s1 = v(r1) gt hv
let s2 = v(r2) gt hv

* power-down current
meas tran idd_off avg i(vdd) from=0.5u to=0.95u
let idd_off_na = -idd_off*1e9
print idd_off_na

* offsets per state at no input, 5 uA point
let w = (time ge 8.627u) and (time le 14.627u)
let tw = integ(w)
let ts0 = integ(w*s0)
let ts1 = integ(w*s1)
let ts2 = integ(w*s2)
let q0 = integ(w*s0*x)
let q1 = integ(w*s1*x)
let q2 = integ(w*s2*x)
let qa = integ(w*x)
let n = length(time)-1
let x_mean_ua = qa[n]/tw[n]*1e6
let x_off_r0_ua = q0[n]/ts0[n]*1e6 - x_mean_ua
let x_off_r1_ua = q1[n]/ts1[n]*1e6 - x_mean_ua
let x_off_r2_ua = q2[n]/ts2[n]*1e6 - x_mean_ua
print x_mean_ua x_off_r0_ua x_off_r1_ua x_off_r2_ua

* X settling after enable, one rotation state at a time
let f0 = q0[n]/ts0[n]
let f1 = q1[n]/ts1[n]
let f2 = q2[n]/ts2[n]
let k = 0
let x_settle_us = 0
while k < 13
  let ta = 1.65u + k*1u
  let tb = ta + 0.95u
  meas tran xw avg i(vsb) from=$&ta to=$&tb
  meas tran w0 avg v(r0) from=$&ta to=$&tb
  meas tran w1 avg v(r1) from=$&ta to=$&tb
  let fk = f2
  if w0 > 0.9
    let fk = f0
  end
  if w1 > 0.9
    let fk = f1
  end
  if abs(xw - fk) > 0.1u
    let x_settle_us = (tb - 1u)*1e6
  end
  let k = k + 1
end
print x_settle_us

* rotation edges at the worst phase, DC -5 uA on the pin
let w = (time ge 15.4u) and (time le 19.8u)
let ts0 = integ(w*s0)
let ts1 = integ(w*s1)
let ts2 = integ(w*s2)
let q0 = integ(w*s0*x)
let q1 = integ(w*s1*x)
let q2 = integ(w*s2*x)
let m0 = q0[n]/ts0[n]
let m1 = q1[n]/ts1[n]
let m2 = q2[n]/ts2[n]
let xs = s0*m0 + s1*m1 + s2*m2
let e2 = integ(w*(x - xs)*(x - xs))
let up0 = (s0[1,n] - s0[0,n-1]) gt 0.5
let up1 = (s1[1,n] - s1[0,n-1]) gt 0.5
let up2 = (s2[1,n] - s2[0,n-1]) gt 0.5
let nedge = mean((up0 + up1 + up2)*w[1,n])*n
let edge_area_a2s = e2[n]/nedge
* The same area spread over every chop_clk edge in the window (4 per us), the
* rate at which the 6e-20 A^2s edge budget was set.
let edge_rate_a2s = edge_area_a2s*nedge/(4.4u*4e6)
print nedge edge_area_a2s edge_rate_a2s

* pin current at 5 uA, 16 MHz
let w = (time ge 20.5u) and (time le 23.5u)
let tw = integ(w)
let pm = integ(w*ipin)
let pmean = pm[n]/tw[n]
let p2 = integ(w*(ipin - pmean)*(ipin - pmean))
let s2i = integ(w*isrc*isrc)
let pin_rms_err_pct = (sqrt(p2[n]/s2i[n]) - 1)*100
print pin_rms_err_pct

* Kin per state at 20 uA, 8 MHz, and supply current at that point
let w = (time ge 24.627u) and (time le 27.627u)
let ts0 = integ(w*s0)
let ts1 = integ(w*s1)
let ts2 = integ(w*s2)
let a0 = integ(w*s0*x*v(s8))
let b0 = integ(w*s0*x*v(c8))
let a1 = integ(w*s1*x*v(s8))
let b1 = integ(w*s1*x*v(c8))
let a2 = integ(w*s2*x*v(s8))
let b2 = integ(w*s2*x*v(c8))
let kin_r0 = 2*sqrt(a0[n]^2 + b0[n]^2)/(20u*ts0[n])
let kin_r1 = 2*sqrt(a1[n]^2 + b1[n]^2)/(20u*ts1[n])
let kin_r2 = 2*sqrt(a2[n]^2 + b2[n]^2)/(20u*ts2[n])
let kin_mean = (kin_r0 + kin_r1 + kin_r2)/3
print kin_r0 kin_r1 kin_r2 kin_mean
meas tran idd20 avg i(vdd) from=24.627u to=27.627u
let idd_20u_ua = -idd20*1e6
print idd_20u_ua
meas tran vpin avg v(iin) from=24.627u to=27.627u
print vpin
.endc
.end
