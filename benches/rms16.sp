KOWTR error at 16 MHz, 20 uA peak
.param amp=20u freq=16meg tsig=0.3u ten=0.2u fchop=2meg
.include $ROOT/benches/fixture.inc

.control
save i(vms) i(vmi) i(vmo) v(xdut.r0) v(xdut.r1) v(xdut.r2)
tran 3n 23u
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata rms16.txt i(vms) i(vmi) i(vmo) v(xdut.r0) v(xdut.r1) v(xdut.r2)
.endc
.end
