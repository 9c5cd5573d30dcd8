KOWTR error on a pulse train of crest factor 3, 20 uA peak
.param amp=0 freq=16meg tsig=0.3u ten=0.2u fchop=2meg
.include $ROOT/benches/fixture.inc

* Alternating 20 uA pulses, each 1/18 of the 250 ns period wide with 2 ns edges,
* give an RMS of 20/3 uA and no mean.
ipos 0 nsig pulse(0 20u 0.3u 2n 2n 11.9n 250n)
ineg 0 nsig pulse(0 -20u 0.425u 2n 2n 11.9n 250n)

.control
save i(vms) i(vmi) i(vmo) v(xdut.r0) v(xdut.r1) v(xdut.r2)
tran 3n 23u
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata crest3.txt i(vms) i(vmi) i(vmo) v(xdut.r0) v(xdut.r1) v(xdut.r2)
.endc
.end
