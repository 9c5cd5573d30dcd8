KOWTR output ripple at 4 MHz, 20 uA peak
.param amp=20u freq=4meg tsig=0.3u ten=0.2u fchop=2meg thold=3u
.include $ROOT/benches/fixture.inc

.include $ROOT/benches/loop_start.inc

.control
save i(vms) i(vmi) i(vmo) v(xdut.r0) v(xdut.r1) v(xdut.r2)
tran 3n 17u
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata ripple4.txt i(vms) i(vmi) i(vmo) v(xdut.r0) v(xdut.r1) v(xdut.r2)
.endc
.end
