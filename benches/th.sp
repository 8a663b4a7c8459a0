* Tokavel track-and-hold gain, DC sweep in track
.include ../ip/bias.sp
.include ../ip/th.sp
.include ../ip/ladder.sp
.include ../ip/preamp.sp
.include ../ip/preamp_array.sp

.param vcm=0.21 vspan=0.491 rref=2

* KLU lost the operating point of some mismatch samples, so this DC sweep uses Sparse
.option sparse reltol=1e-4

* supplies and references
vdda vdda 0 {vdd}
vss vss 0 0
vbsup bsup 0 {vdd}
ibias bsup vbn 100u
.include reference.inc

* differential input through 50 ohm
vd vd 0 0
vcm cm 0 {vcm}
ep srcp cm vd 0 0.5
en srcn cm vd 0 -0.5
rsp srcp vinp 50
rsn srcn vinn 50

* clock held in track
vtrk trk 0 {vdd}
vtrkb trkb 0 0
vrstb rstb 0 {vdd}
vrst rst 0 0

* track-and-hold loaded by the preamplifier array
xbias vbn tap20 vbp vbpre vbpc vdda vss bias
xthp vinp thp trk trkb vbp vdda vss th
xthn vinn thn trk trkb vbp vdda vss th
xlad vrt vrb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 vss ladder
xpre thp thn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 prep_m3 pren_m3 prep_m2 pren_m2 prep_m1
+ pren_m1 prep_0 pren_0 prep_1 pren_1 prep_2 pren_2 prep_3 pren_3 prep_4 pren_4 prep_5 pren_5
+ prep_6 pren_6 prep_7 pren_7 prep_8 pren_8 prep_9 pren_9 prep_10 pren_10 prep_11 pren_11
+ prep_12 pren_12 prep_13 pren_13 prep_14 pren_14 prep_15 pren_15 prep_16 pren_16 prep_17
+ pren_17 prep_18 pren_18 prep_19 pren_19 prep_20 pren_20 prep_21 pren_21 prep_22 pren_22
+ prep_23 pren_23 prep_24 pren_24 prep_25 pren_25 prep_26 pren_26 prep_27 pren_27 prep_28
+ pren_28 prep_29 pren_29 prep_30 pren_30 prep_31 pren_31 prep_32 pren_32 prep_33 pren_33
+ prep_34 pren_34 prep_35 pren_35 rstb rst vbn vbpre vdda vss preamp_array

* held-signal bus, estimated
cwthp thp vss 120f
cwthn thn vss 120f

.control
set num_threads=1
dc vd -0.45 0.45 0.005
let vd = v(vd)
let vo = v(thp) - v(thn)
let vcmo = (v(thp) + v(thn)) / 2
set wr_singlescale
set wr_vecnames
wrdata th.txt vd vo vcmo
echo th: sweep written
.endc
.end
