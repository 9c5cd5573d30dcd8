KOWTR output at 24 MHz against 4 MHz, 20 uA peak
.param amp=20u freq=24meg tsig=0.3u ten=0.2u fchop=2meg
.include $ROOT/benches/fixture.inc

.control
save i(vms) i(vmi) i(vmo) v(xdut.r0) v(xdut.r1) v(xdut.r2)
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 3n 23u
wrdata flat24.txt i(vms) i(vmi) i(vmo) v(xdut.r0) v(xdut.r1) v(xdut.r2)
alterparam freq=4meg
reset
tran 3n 23u
wrdata flat4.txt i(vms) i(vmi) i(vmo) v(xdut.r0) v(xdut.r1) v(xdut.r2)
.endc
.end
