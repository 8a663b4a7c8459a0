wrdata header reference
* Produces wrdata_dc.txt and wrdata_tran.txt: ngspice -b wrdata.sp
Vdif in 0 DC 1 PULSE(0 1 0 1n 1n 5n 10n)
R1 in mid 1k
R2 mid 0 1k
.control
set wr_singlescale
set wr_vecnames
dc Vdif 0 1 0.25
let vd = v(mid)
let ivdif = i(Vdif)
wrdata wrdata_dc.txt vd ivdif
tran 1n 4n
let vd = v(mid)
let a16 = v(in) - v(mid)
wrdata wrdata_tran.txt vd a16
.endc
.end
