KOWTR input pin impedance and internal pole at the trough, ss 85 C 1.71 V
* At the 20 uA peak the diode unit carries I0 - 20 uA = 10 uA. The pin carries the
* source's 0.1 pF and 1 Mohm. X is read as the current into sb held at 0.45 V.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../ip/kowtr_input.spice
.temp 85

vdd vdd 0 1.71
ibn vdd vbn 5u
xnb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
iin 0 pin dc 20u ac 1
rsrc pin 0 1meg
csrc pin 0 0.1p
cwire pin 0 30f
vsb sb 0 0.45
vlo lo 0 0
vhi hi 0 1.71
x1 vdd 0 pin sb vbn lo hi lo lo hi lo hi kowtr_input

.control
set num_threads=1
ac dec 50 1meg 3g
let zpin = mag(v(pin))
let gain = mag(i(vsb))
meas ac pin_z_24m_kohm find zpin at=24meg
let pin_z_24m_kohm = pin_z_24m_kohm/1e3
print pin_z_24m_kohm
let g0 = gain[0]
let target = g0/sqrt(2)
meas ac input_pole_mhz when gain=target fall=1
let input_pole_mhz = input_pole_mhz/1e6
print input_pole_mhz
print g0
.endc
.end
