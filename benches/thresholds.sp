* Tokavel thresholds, DC sweep with the clock held in track
.include ../ip/bias.sp
.include ../ip/th.sp
.include ../ip/ladder.sp
.include ../ip/preamp.sp
.include ../ip/preamp_array.sp
.include ../ip/comp1.sp
.include ../ip/comp1_array.sp

.param vcm=0.21 vspan=0.491 rref=2
* KLU lost the operating point of some mismatch samples, so this DC sweep uses Sparse. A 1 Tohm
* shunt on every node lets the first point at -0.45 V converge at ss_cold, where gmin and source
* stepping both failed with the extracted array; it draws 1 pA a volt
.option sparse reltol=1e-4 rshunt=1e12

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
vc1trk c1trk 0 {vdd}
vc1ltch c1ltch 0 0
vc1eqb c1eqb 0 {vdd}

* converter front end
xbias vbn tap20 vbp vbpre vbpc vdda vss bias
xthp vinp thp trk trkb vbp vdda vss th
xthn vinn thn trk trkb vbp vdda vss th
xlad vrt vrb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 vss ladder
xpre thp thn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39
+ prep_m3 pren_m3 prep_m2 pren_m2 prep_m1 pren_m1 prep_0 pren_0 prep_1 pren_1 prep_2 pren_2
+ prep_3 pren_3 prep_4 pren_4 prep_5 pren_5 prep_6 pren_6 prep_7 pren_7 prep_8 pren_8
+ prep_9 pren_9 prep_10 pren_10 prep_11 pren_11 prep_12 pren_12 prep_13 pren_13 prep_14 pren_14
+ prep_15 pren_15 prep_16 pren_16 prep_17 pren_17 prep_18 pren_18 prep_19 pren_19 prep_20 pren_20
+ prep_21 pren_21 prep_22 pren_22 prep_23 pren_23 prep_24 pren_24 prep_25 pren_25 prep_26 pren_26
+ prep_27 pren_27 prep_28 pren_28 prep_29 pren_29 prep_30 pren_30 prep_31 pren_31 prep_32 pren_32
+ prep_33 pren_33 prep_34 pren_34 prep_35 pren_35 rstb rst vbn vbpre vdda vss preamp_array
xc1 prep_m3 pren_m3 prep_m2 pren_m2 prep_m1 pren_m1 prep_0 pren_0 prep_1 pren_1 prep_2 pren_2
+ prep_3 pren_3 prep_4 pren_4 prep_5 pren_5 prep_6 pren_6 prep_7 pren_7 prep_8 pren_8
+ prep_9 pren_9 prep_10 pren_10 prep_11 pren_11 prep_12 pren_12 prep_13 pren_13 prep_14 pren_14
+ prep_15 pren_15 prep_16 pren_16 prep_17 pren_17 prep_18 pren_18 prep_19 pren_19 prep_20 pren_20
+ prep_21 pren_21 prep_22 pren_22 prep_23 pren_23 prep_24 pren_24 prep_25 pren_25 prep_26 pren_26
+ prep_27 pren_27 prep_28 pren_28 prep_29 pren_29 prep_30 pren_30 prep_31 pren_31 prep_32 pren_32
+ prep_33 pren_33 prep_34 pren_34 prep_35 pren_35
+ c1p_m3 c1n_m3 c1p_m2 c1n_m2 c1p_m1 c1n_m1 c1p_0 c1n_0 c1p_1 c1n_1 c1p_2 c1n_2
+ c1p_3 c1n_3 c1p_4 c1n_4 c1p_5 c1n_5 c1p_6 c1n_6 c1p_7 c1n_7 c1p_8 c1n_8
+ c1p_9 c1n_9 c1p_10 c1n_10 c1p_11 c1n_11 c1p_12 c1n_12 c1p_13 c1n_13 c1p_14 c1n_14
+ c1p_15 c1n_15 c1p_16 c1n_16 c1p_17 c1n_17 c1p_18 c1n_18 c1p_19 c1n_19 c1p_20 c1n_20
+ c1p_21 c1n_21 c1p_22 c1n_22 c1p_23 c1n_23 c1p_24 c1n_24 c1p_25 c1n_25 c1p_26 c1n_26
+ c1p_27 c1n_27 c1p_28 c1n_28 c1p_29 c1n_29 c1p_30 c1n_30 c1p_31 c1n_31 c1p_32 c1n_32
+ c1p_33 c1n_33 c1p_34 c1n_34 c1p_35 c1n_35 c1trk c1ltch c1eqb vbn vbpc vdda vss comp1_array

* unaveraged reference slices on the same ladder
.include reference_array.inc

* held-signal bus, estimated
cwthp thp vss 120f
cwthn thn vss 120f

* copies of the preamplifier diodes of slices 1, 16 and 31 at their diodes' Vsg; the extracted
* array renumbers its devices, so each diode's current is read from its copy, outside the array
ecd1p cd1p 0 prep_1 0 1
vcd1p cd1p md1p 0
xcd1p md1p md1p vdda vdda sg13_lv_pmos w=12u l=0.3u ng=2
ecd1n cd1n 0 pren_1 0 1
vcd1n cd1n md1n 0
xcd1n md1n md1n vdda vdda sg13_lv_pmos w=12u l=0.3u ng=2
ecd16p cd16p 0 prep_16 0 1
vcd16p cd16p md16p 0
xcd16p md16p md16p vdda vdda sg13_lv_pmos w=12u l=0.3u ng=2
ecd16n cd16n 0 pren_16 0 1
vcd16n cd16n md16n 0
xcd16n md16n md16n vdda vdda sg13_lv_pmos w=12u l=0.3u ng=2
ecd31p cd31p 0 prep_31 0 1
vcd31p cd31p md31p 0
xcd31p md31p md31p vdda vdda sg13_lv_pmos w=12u l=0.3u ng=2
ecd31n cd31n 0 pren_31 0 1
vcd31n cd31n md31n 0
xcd31n md31n md31n vdda vdda sg13_lv_pmos w=12u l=0.3u ng=2

.control
set num_threads=1
* diode-load currents of the preamplifiers and first comparators of slices 1, 16 and 31 (reviews
* V3 and X2), read at each slice's own crossing
save all @n.xc1.xs1.xdp.nsg13_lv_pmos[ids] @n.xc1.xs1.xdn.nsg13_lv_pmos[ids] @n.xc1.xs16.xdp.nsg13_lv_pmos[ids] @n.xc1.xs16.xdn.nsg13_lv_pmos[ids] @n.xc1.xs31.xdp.nsg13_lv_pmos[ids] @n.xc1.xs31.xdn.nsg13_lv_pmos[ids]
dc vd -0.45 0.45 0.005
let vd = v(vd)
let a1 = v(c1p_1) - v(c1n_1)
let a2 = v(c1p_2) - v(c1n_2)
let a3 = v(c1p_3) - v(c1n_3)
let a4 = v(c1p_4) - v(c1n_4)
let a5 = v(c1p_5) - v(c1n_5)
let a6 = v(c1p_6) - v(c1n_6)
let a7 = v(c1p_7) - v(c1n_7)
let a8 = v(c1p_8) - v(c1n_8)
let a9 = v(c1p_9) - v(c1n_9)
let a10 = v(c1p_10) - v(c1n_10)
let a11 = v(c1p_11) - v(c1n_11)
let a12 = v(c1p_12) - v(c1n_12)
let a13 = v(c1p_13) - v(c1n_13)
let a14 = v(c1p_14) - v(c1n_14)
let a15 = v(c1p_15) - v(c1n_15)
let a16 = v(c1p_16) - v(c1n_16)
let a17 = v(c1p_17) - v(c1n_17)
let a18 = v(c1p_18) - v(c1n_18)
let a19 = v(c1p_19) - v(c1n_19)
let a20 = v(c1p_20) - v(c1n_20)
let a21 = v(c1p_21) - v(c1n_21)
let a22 = v(c1p_22) - v(c1n_22)
let a23 = v(c1p_23) - v(c1n_23)
let a24 = v(c1p_24) - v(c1n_24)
let a25 = v(c1p_25) - v(c1n_25)
let a26 = v(c1p_26) - v(c1n_26)
let a27 = v(c1p_27) - v(c1n_27)
let a28 = v(c1p_28) - v(c1n_28)
let a29 = v(c1p_29) - v(c1n_29)
let a30 = v(c1p_30) - v(c1n_30)
let a31 = v(c1p_31) - v(c1n_31)
let u1 = v(rc1p_1) - v(rc1n_1)
let u2 = v(rc1p_2) - v(rc1n_2)
let u3 = v(rc1p_3) - v(rc1n_3)
let u4 = v(rc1p_4) - v(rc1n_4)
let u5 = v(rc1p_5) - v(rc1n_5)
let u6 = v(rc1p_6) - v(rc1n_6)
let u7 = v(rc1p_7) - v(rc1n_7)
let u8 = v(rc1p_8) - v(rc1n_8)
let u9 = v(rc1p_9) - v(rc1n_9)
let u10 = v(rc1p_10) - v(rc1n_10)
let u11 = v(rc1p_11) - v(rc1n_11)
let u12 = v(rc1p_12) - v(rc1n_12)
let u13 = v(rc1p_13) - v(rc1n_13)
let u14 = v(rc1p_14) - v(rc1n_14)
let u15 = v(rc1p_15) - v(rc1n_15)
let u16 = v(rc1p_16) - v(rc1n_16)
let u17 = v(rc1p_17) - v(rc1n_17)
let u18 = v(rc1p_18) - v(rc1n_18)
let u19 = v(rc1p_19) - v(rc1n_19)
let u20 = v(rc1p_20) - v(rc1n_20)
let u21 = v(rc1p_21) - v(rc1n_21)
let u22 = v(rc1p_22) - v(rc1n_22)
let u23 = v(rc1p_23) - v(rc1n_23)
let u24 = v(rc1p_24) - v(rc1n_24)
let u25 = v(rc1p_25) - v(rc1n_25)
let u26 = v(rc1p_26) - v(rc1n_26)
let u27 = v(rc1p_27) - v(rc1n_27)
let u28 = v(rc1p_28) - v(rc1n_28)
let u29 = v(rc1p_29) - v(rc1n_29)
let u30 = v(rc1p_30) - v(rc1n_30)
let u31 = v(rc1p_31) - v(rc1n_31)
set wr_singlescale
set wr_vecnames
let d1p = -i(vcd1p)
let d1n = -i(vcd1n)
let d16p = -i(vcd16p)
let d16n = -i(vcd16n)
let d31p = -i(vcd31p)
let d31n = -i(vcd31n)
let e1p = @n.xc1.xs1.xdp.nsg13_lv_pmos[ids]
let e1n = @n.xc1.xs1.xdn.nsg13_lv_pmos[ids]
let e16p = @n.xc1.xs16.xdp.nsg13_lv_pmos[ids]
let e16n = @n.xc1.xs16.xdn.nsg13_lv_pmos[ids]
let e31p = @n.xc1.xs31.xdp.nsg13_lv_pmos[ids]
let e31n = @n.xc1.xs31.xdn.nsg13_lv_pmos[ids]
wrdata thresholds.txt vd d1p d1n d16p d16n d31p d31n e1p e1n e16p e16n e31p e31n a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31
echo thresholds: sweep written
.endc
.end
