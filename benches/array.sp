* Tokavel preamplifier array, DC sweep of its differential input with reset off
.include ../ip/bias.sp
.include ../ip/th.sp
.include ../ip/ladder.sp
.include ../ip/preamp.sp
.include ../ip/preamp_array.sp

.param vcm=0.20 vspan=0.491 rref=2 rsource=100
.option sparse reltol=1e-4

* supplies and references
vdda vdda 0 {vdd}
vss vss 0 0
vbsup bsup 0 {vdd}
ibias bsup vbn 100u
.include reference.inc

* held inputs at the follower's level, through about its output resistance
vd vd 0 0
ecm thcm 0 refmid 0 1
ep srcp thcm vd 0 0.5
en srcn thcm vd 0 -0.5
rsp srcp thp {rsource}
rsn srcn thn {rsource}

* reset off
vrstb rstb 0 {vdd}
vrst rst 0 0

* test currents into slice 16's outputs for their capacitance, zero in the sweep
iloadp 0 prep_16 dc 0 ac 0
iloadn 0 pren_16 dc 0 ac 0

* bias, ladder and the array
xbias vbn tap20 vbp vbpre vbpc vdda vss bias
xlad vrt vrb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32
+ tap33 tap34 tap35 tap36 tap37 tap38 tap39 vss ladder
xpre thp thn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32
+ tap33 tap34 tap35 tap36 tap37 tap38 tap39 prep_m3 pren_m3 prep_m2 pren_m2 prep_m1 pren_m1 prep_0
+ pren_0 prep_1 pren_1 prep_2 pren_2 prep_3 pren_3 prep_4 pren_4 prep_5 pren_5 prep_6 pren_6 prep_7
+ pren_7 prep_8 pren_8 prep_9 pren_9 prep_10 pren_10 prep_11 pren_11 prep_12 pren_12 prep_13 pren_13
+ prep_14 pren_14 prep_15 pren_15 prep_16 pren_16 prep_17 pren_17 prep_18 pren_18 prep_19 pren_19
+ prep_20 pren_20 prep_21 pren_21 prep_22 pren_22 prep_23 pren_23 prep_24 pren_24 prep_25 pren_25
+ prep_26 pren_26 prep_27 pren_27 prep_28 pren_28 prep_29 pren_29 prep_30 pren_30 prep_31 pren_31
+ prep_32 pren_32 prep_33 pren_33 prep_34 pren_34 prep_35 pren_35 rstb rst vbn vbpre vdda vss
+ preamp_array

.control
set num_threads=1
dc vd -0.45 0.45 0.005
let vd = v(vd)
let a1 = v(prep_1) - v(pren_1)
let a2 = v(prep_2) - v(pren_2)
let a3 = v(prep_3) - v(pren_3)
let a4 = v(prep_4) - v(pren_4)
let a5 = v(prep_5) - v(pren_5)
let a6 = v(prep_6) - v(pren_6)
let a7 = v(prep_7) - v(pren_7)
let a8 = v(prep_8) - v(pren_8)
let a9 = v(prep_9) - v(pren_9)
let a10 = v(prep_10) - v(pren_10)
let a11 = v(prep_11) - v(pren_11)
let a12 = v(prep_12) - v(pren_12)
let a13 = v(prep_13) - v(pren_13)
let a14 = v(prep_14) - v(pren_14)
let a15 = v(prep_15) - v(pren_15)
let a16 = v(prep_16) - v(pren_16)
let a17 = v(prep_17) - v(pren_17)
let a18 = v(prep_18) - v(pren_18)
let a19 = v(prep_19) - v(pren_19)
let a20 = v(prep_20) - v(pren_20)
let a21 = v(prep_21) - v(pren_21)
let a22 = v(prep_22) - v(pren_22)
let a23 = v(prep_23) - v(pren_23)
let a24 = v(prep_24) - v(pren_24)
let a25 = v(prep_25) - v(pren_25)
let a26 = v(prep_26) - v(pren_26)
let a27 = v(prep_27) - v(pren_27)
let a28 = v(prep_28) - v(pren_28)
let a29 = v(prep_29) - v(pren_29)
let a30 = v(prep_30) - v(pren_30)
let a31 = v(prep_31) - v(pren_31)
set wr_singlescale
set wr_vecnames
wrdata array.txt vd a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31
echo array: sweep written

* capacitance of each output of slice 16 at balance, from the imaginary part of its admittance at
* 1 GHz, where the neighbours behind 4.8 kohm add under 3 %
alter iloadp acmag=1
ac lin 1 1e9 1e9
let capp = imag(1 / v(prep_16)) / 6.2831853e9 * 1e15
echo "out_cap_ff = $&capp"
alter iloadp acmag=0
alter iloadn acmag=1
ac lin 1 1e9 1e9
let capn = imag(1 / v(pren_16)) / 6.2831853e9 * 1e15
echo "out_cap_ff = $&capn"
.endc
.end
