KOWTR squarer DC law at the 5, 10 and 20 uA points and the test-mode squares
* The loop runs alone at tt with IB set to its converged value (IB = Irms of the
* input, X = 2*iin). For a sine the mean of isq over 24 phases is set against
* X^2/(8*IB). For a test-mode square of code c the two levels X = +-2c are set
* against (2c)^2/(8c).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/kowtr_squarer.spice
.param ib=14.14u x=0
.temp 27

* SUPPLIES AND BIAS
vdd vdd 0 1.8
ibn vdd vbn 5u
xnb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 5u
xpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
iga vdd ga {ib}
igb vdd gb {ib}
ios vdd os {2*ib}
ix 0 sb {x}
vph1 ph1 0 1.8
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 1.8
xsq vdd 0 ga gb os gq sa sb vbn vbp vdd 0 ph1 ph1b ph2 ph2b kowtr_squarer

* ISQ READ-OUT, one of the eight isq units
xqc nq gq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmq nq nqd 0
xnd nqd nqd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
let pi = 3.14159265358979

* sine points
foreach peak 5e-6 10e-6 20e-6
  let irms = $peak/sqrt(2)
  alterparam ib = $&irms
  let total = 0
  let k = 0
  while k < 24
    let xv = 2*$peak*sin(2*pi*(k+0.5)/24)
    alterparam x = $&xv
    reset
    op
    let total = total + 8*i(vmq)
    let k = k + 1
  end
  let law_pct = 100*((total/24)/((2*irms)^2/(8*irms)) - 1)
  echo "sine peak $peak A"
  print law_pct
end

* test-mode squares
foreach code 5e-6 10e-6
  alterparam ib = $code
  let total = 0
  foreach sign 1 -1
    let xv = 2*$code*$sign
    alterparam x = $&xv
    reset
    op
    let total = total + 8*i(vmq)
  end
  let law_pct = 100*((total/2)/((2*$code)^2/(8*$code)) - 1)
  echo "square code $code A"
  print law_pct
end
.endc
.end
