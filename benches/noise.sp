* Tokavel front-end noise at slice 16, clock held in track
.include ../ip/bias.sp
.include ../ip/th.sp
.include ../ip/ladder.sp
.include ../ip/preamp.sp
.include ../ip/preamp_array.sp
.include ../ip/comp1.sp
.include ../ip/comp1_array.sp

.param vcm=0.21 vspan=0.491 rref=2
* Sparse and a 1 Tohm shunt on every node, as in the threshold sweep, for the operating point
.option sparse reltol=1e-4 rshunt=1e12

* supplies and references
vdda vdda 0 {vdd}
vss vss 0 0
vbsup bsup 0 {vdd}
ibias bsup vbn 100u
.include reference.inc

* differential input through 50 ohm
vd vd 0 dc 0 ac 1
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

* held-signal bus, estimated
cwthp thp vss 120f
cwthn thn vss 120f

* slice 16 sits at its threshold at vd = 0; the sampled kT/C of the hold capacitors is added in
* the post script, because this small-signal run filters it through the preamplifier's bandwidth
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vout_dc = v(c1p_16) - v(c1n_16)
print vout_dc
ac dec 20 1e3 1e11
let gain = abs(v(c1p_16) - v(c1n_16))
wrdata noise_gain.txt gain
noise v(c1p_16, c1n_16) vd dec 20 1e3 1e11
setplot noise1
wrdata noise_density.txt onoise_spectrum
setplot noise2
print onoise_total
echo noise: spectra written
.endc
.end
