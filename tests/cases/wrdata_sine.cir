wrdata format sample
vsrc a 0 sin(0 1 1meg)
viin a b 0
r1 b 0 1k
vdd d 0 1
viout d e 0
r2 e 0 2k
.tran 10n 3u
.control
run
set wr_singlescale
set wr_vecnames
wrdata wrdata_sine.txt i(viin) i(viout)
.endc
.end
