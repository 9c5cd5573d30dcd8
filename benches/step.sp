KOWTR loop step from 10 to 20 uA peak at 16 MHz
.param amp=10u freq=16meg tsig=0.3u ten=0.2u fchop=2meg tstep=16.3u
.include $ROOT/benches/fixture.inc

* second half of the amplitude, in phase with the first
isig2 0 nsig sin(0 10u {freq} {tstep})

.control
save i(vms) i(vmi) i(vmo) v(xdut.r0) v(xdut.r1) v(xdut.r2)
tran 3n 30u
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata step.txt i(vms) i(vmi) i(vmo) v(xdut.r0) v(xdut.r1) v(xdut.r2)
.endc
.end
