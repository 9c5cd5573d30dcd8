KOWTR input: pin impedance and input poles at the trough
.include $CORNER_INC
.include $ROOT/ip/kowtr_input.spice

* At the trough the source pushes its peak into the pin and the diode unit carries
* I0 minus the peak. The 20 uA point runs with IF = 20 uA/sqrt(2)/16, the 5 uA point
* with a quarter of it. Rotation state 0 is held, sb sits at its level.

.param if20={20u/sqrt(2)/16}
.param if5={5u/sqrt(2)/16}

* SUPPLIES AND BIAS LINES
vdd vdd 0 {vdd}
vref vref 0 {vdd}
ibp vbp 0 5u
xbp vbp vbp vref vref sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibn vref vbn 5u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
iff vf 0 {if20}
xfd vf vf vref vref sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
ven en 0 {vdd}
venb enb 0 0
vr0 r0 0 {vdd}
vr0b r0b 0 0
vr1 r1 0 0
vr1b r1b 0 {vdd}
vr2 r2 0 0
vr2b r2b 0 {vdd}

* SOURCE AND PIN
isrc 0 nsrc dc 20u ac 1
rsrc nsrc 0 1meg
csrc nsrc 0 0.1p
vmp nsrc iin 0
cw iin 0 30f
vsb sb 0 0.45
xin vdd 0 iin sb vf vbn vbp en enb r0 r0b r1 r1b r2 r2b kowtr_input

.control
ac dec 100 1meg 3g
let zpin = mag(v(iin)/i(vmp))
let gsrc = mag(i(vsb))
let gpin = mag(i(vsb)/i(vmp))
meas ac zp find zpin at=24meg
let pin_z_24m_kohm = zp/1e3
let g0 = gsrc[0]
let t3 = g0/sqrt(2)
meas ac p1 when gsrc=t3 fall=1
let input_pole_mhz = p1/1e6
let h0 = gpin[0]
let t4 = h0/sqrt(2)
meas ac p2 when gpin=t4 fall=1
let mirror_pole_mhz = p2/1e6
meas ac g16 find gsrc at=16meg
let loss_16m_20u_pct = (1 - g16/g0)*100
print pin_z_24m_kohm input_pole_mhz mirror_pole_mhz loss_16m_20u_pct

alter isrc dc = 5u
alter iff dc = 2.2097e-7
ac dec 100 1meg 3g
let gsrc = mag(i(vsb))
let g0 = gsrc[0]
let t3 = g0/sqrt(2)
meas ac p3 when gsrc=t3 fall=1
let input_pole_5u_mhz = p3/1e6
meas ac g16b find gsrc at=16meg
let loss_16m_5u_pct = (1 - g16b/g0)*100
print input_pole_5u_mhz loss_16m_5u_pct
.endc
.end
