* Tokavel sine at 9.375 MHz, +0.5 dBFS
.include converter.inc

* 3 cycles in 128 samples, peak differential amplitude 0.4 V at +0.5 dB
.tran 5p 340n 0 20p
* differential sine
vsp srcp 0 sin({vcm} {amp/2} {fin})
vsn srcn 0 sin({vcm} {-amp/2} {fin})
.param fin=9.375e6 amp=0.42371

.control
set num_threads=1
save v(srcp) v(srcn) v(xdut.trk) v(encclk) v(code0) v(code1) v(code2) v(code3) v(code4) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15) v(therm16) v(therm17) v(therm18) v(therm19) v(therm20) v(therm21) v(therm22) v(therm23) v(therm24) v(therm25) v(therm26) v(therm27) v(therm28) v(therm29) v(therm30) v(vdda) i(vdda) v(rtsrc) i(vrt) v(rbsrc) i(vrb) v(bsup) i(vbsup)
run
let vd = v(srcp) - v(srcn)
let trk = v(xdut.trk)
let encclk = v(encclk)
let b0 = v(code0)
let b1 = v(code1)
let b2 = v(code2)
let b3 = v(code3)
let b4 = v(code4)
let t0 = v(therm0)
let t1 = v(therm1)
let t2 = v(therm2)
let t3 = v(therm3)
let t4 = v(therm4)
let t5 = v(therm5)
let t6 = v(therm6)
let t7 = v(therm7)
let t8 = v(therm8)
let t9 = v(therm9)
let t10 = v(therm10)
let t11 = v(therm11)
let t12 = v(therm12)
let t13 = v(therm13)
let t14 = v(therm14)
let t15 = v(therm15)
let t16 = v(therm16)
let t17 = v(therm17)
let t18 = v(therm18)
let t19 = v(therm19)
let t20 = v(therm20)
let t21 = v(therm21)
let t22 = v(therm22)
let t23 = v(therm23)
let t24 = v(therm24)
let t25 = v(therm25)
let t26 = v(therm26)
let t27 = v(therm27)
let t28 = v(therm28)
let t29 = v(therm29)
let t30 = v(therm30)
let vdda = v(vdda)
let ivdda = i(vdda)
let vrt = v(rtsrc)
let ivrt = i(vrt)
let vrb = v(rbsrc)
let ivrb = i(vrb)
let vbsup = v(bsup)
let ivbsup = i(vbsup)
set wr_singlescale
set wr_vecnames
wrdata sine.txt vd trk encclk b0 b1 b2 b3 b4 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 vdda ivdda vrt ivrt vrb ivrb vbsup ivbsup
echo sine: record written
.endc
.end
