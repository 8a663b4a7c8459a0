* Tokavel power by block while converting the 190.625 MHz sine at -0.5 dBFS
* The converter is tokavel.sp's body with an ammeter in each block's vdda (converter_metered.inc,
* written by ip/generate.py from the same instance list), so the split adds no device.
.include ../ip/bias.sp
.include ../ip/th.sp
.include ../ip/ladder.sp
.include ../ip/preamp.sp
.include ../ip/preamp_array.sp
.include ../ip/comp1.sp
.include ../ip/comp1_array.sp
.include ../ip/comp2.sp
.include ../ip/comp2_array.sp
.include ../ip/clkgen.sp
.include encoder_xspice.inc
.include converter_env.inc
.include converter_metered.inc

* ten periods: two to settle from the operating point, eight averaged by the post script
.tran 5p 25n 0 20p
* differential sine as in the 190.625 MHz conversion
vsp srcp 0 sin({vcm} {amp/2} {fin})
vsn srcn 0 sin({vcm} {-amp/2} {fin})
.param fin=190.625e6 amp=0.37762

.control
set num_threads=1
save v(vdda) i(vdda) i(vam_bias) i(vam_clk) i(vam_th) i(vam_pre) i(vam_c1) i(vam_c2) v(rtsrc) i(vrt) v(rbsrc) i(vrb) v(bsup) i(vbsup) v(trk)
run
let vdda = v(vdda)
let ivdda = i(vdda)
let ibias = i(vam_bias)
let iclk = i(vam_clk)
let ith = i(vam_th)
let ipre = i(vam_pre)
let ic1 = i(vam_c1)
let ic2 = i(vam_c2)
let vrt = v(rtsrc)
let ivrt = i(vrt)
let vrb = v(rbsrc)
let ivrb = i(vrb)
let vbsup = v(bsup)
let ivbsup = i(vbsup)
let trk = v(trk)
set wr_singlescale
set wr_vecnames
wrdata supplies.txt vdda ivdda ibias iclk ith ipre ic1 ic2 vrt ivrt vrb ivrb vbsup ivbsup trk
echo power: supply currents written
.endc
.end
