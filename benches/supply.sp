KOWTR supply current, enabled at 20 uA peak and powered down
.param amp=20u freq=16meg tsig=0.3u ten=0.2u fchop=2meg
.include $ROOT/benches/fixture.inc

* The enabled current is a row at 27 C and the power-down current a row at 85 C,
* so each run takes only the part that its temperature needs. It writes no waveform,
* so unlike the other converter benches it has no check of the input rotation.
.control
save i(vdd)
if $temp < 50
  tran 3n 16u
  meas tran idd_on avg i(vdd) from=10u to=16u
  let idd_on_ua = -idd_on*1e6
  print idd_on_ua
else
  * power-down, enable never rises and the reference stays off
  alterparam ten=1
  reset
  tran 3n 4u
  meas tran idd_off avg i(vdd) from=2.5u to=4u
  let idd_off_ua = -idd_off*1e6
  print idd_off_ua
end
.endc
.end
