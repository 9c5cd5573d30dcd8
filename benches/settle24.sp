KOWTR settling after enable, 20 uA peak at 24 MHz
.param amp=20u freq=24meg tsig=0.1u ten=0.2u fchop=2meg
.include $ROOT/benches/fixture.inc

.control
save i(vms) i(vmi) i(vmo) v(xdut.r0) v(xdut.r1) v(xdut.r2)
tran 3n 30u
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata settle24.txt i(vms) i(vmi) i(vmo) v(xdut.r0) v(xdut.r1) v(xdut.r2)
.endc
.end
