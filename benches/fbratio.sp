KOWTR feedback mirror alone, IB unit and G copy against the filter current
* IF = 0.884 uA as at the 20 uA point. The phases are held with u3 on ga, u4 on gb
* and u1, u2 on os. ga, gb and os sit at their loop levels, gout at the output
* cascode's source level.

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iref vref ibias 10u
vref vref 0 {vdd}
ven en 0 {vdd}
.include $ROOT/ip/kowtr_bias.spice
xbias vdd 0 ibias en enb vbn vbp vcp kowtr_bias

* FILTER CURRENT
iif vf 0 0.884u

* PHASES HELD
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0

* LOADS
vga ga 0 1.2
vgb gb 0 1.2
vos os 0 1.2
vgout gout 0 {vdd-0.45}

xfb vdd vf ga gb os gout vcp ph1 ph1b ph2 ph2b kowtr_fbmirror

.control
op
let ratio_ga = i(vga)/0.884e-6
let ratio_gb = i(vgb)/0.884e-6
let ratio_os = i(vos)/(2*0.884e-6)
let ratio_g = i(vgout)/0.884e-6
print ratio_ga ratio_gb ratio_os ratio_g
.endc
.end
