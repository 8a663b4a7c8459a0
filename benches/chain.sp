* Tokavel comparator chain of slice 16, clocked against DC
.include ../ip/bias.sp
.include ../ip/th.sp
.include ../ip/ladder.sp
.include ../ip/preamp.sp
.include ../ip/preamp_array.sp
.include ../ip/comp1.sp
.include ../ip/comp1_array.sp
.include ../ip/comp2.sp

.param vcm=0.21 vspan=0.491 rref=2
.param tper=2.5n tedge=50p

* phase edges at ss_cold, 50 % points after the rising clock edge, read from the latch bench on
* the schematic; they must follow the clock generator whenever it changes
.param c1trk_fall=0.417n c1trk_rise=2.112n c1ltch_rise=0.474n c1ltch_fall=1.920n
.param c1eqb_fall=1.956n c1eqb_rise=2.328n c2clk_rise=1.711n c2clk_fall=1.997n
.param trk_rise=0.753n trk_fall=1.619n rstb_fall=0.966n rstb_rise=1.826n
.param rst_rise=0.959n rst_fall=1.830n

* staircase level changes, while the preamplifiers are reset
.param tchange=1.05n

* supplies and references
vdda vdda 0 {vdd}
vss vss 0 0
vbsup bsup 0 {vdd}
ibias bsup vbn 100u
.include reference.inc

* differential input through 50 ohm, the swept or centred offset plus a staircase
* The staircase settles for two periods, then rises from -4 to +4 mV and falls back, finer within
* 2 mV of the centre. Every level before the first change of decision in each direction follows a
* decision of the same sign, which matters because the chain remembers its last decision.
vd vd vstair 0
vstair vstair 0 dc 0 pwl(0 -4m
+ {3*tper + tchange} -4m {3*tper + tchange + 20p} -3m
+ {4*tper + tchange} -3m {4*tper + tchange + 20p} -2m
+ {5*tper + tchange} -2m {5*tper + tchange + 20p} -1.5m
+ {6*tper + tchange} -1.5m {6*tper + tchange + 20p} -1m
+ {7*tper + tchange} -1m {7*tper + tchange + 20p} -0.5m
+ {8*tper + tchange} -0.5m {8*tper + tchange + 20p} 0
+ {9*tper + tchange} 0 {9*tper + tchange + 20p} 0.5m
+ {10*tper + tchange} 0.5m {10*tper + tchange + 20p} 1m
+ {11*tper + tchange} 1m {11*tper + tchange + 20p} 1.5m
+ {12*tper + tchange} 1.5m {12*tper + tchange + 20p} 2m
+ {13*tper + tchange} 2m {13*tper + tchange + 20p} 3m
+ {14*tper + tchange} 3m {14*tper + tchange + 20p} 4m
+ {15*tper + tchange} 4m {15*tper + tchange + 20p} 3m
+ {16*tper + tchange} 3m {16*tper + tchange + 20p} 2m
+ {17*tper + tchange} 2m {17*tper + tchange + 20p} 1.5m
+ {18*tper + tchange} 1.5m {18*tper + tchange + 20p} 1m
+ {19*tper + tchange} 1m {19*tper + tchange + 20p} 0.5m
+ {20*tper + tchange} 0.5m {20*tper + tchange + 20p} 0
+ {21*tper + tchange} 0 {21*tper + tchange + 20p} -0.5m
+ {22*tper + tchange} -0.5m {22*tper + tchange + 20p} -1m
+ {23*tper + tchange} -1m {23*tper + tchange + 20p} -1.5m
+ {24*tper + tchange} -1.5m {24*tper + tchange + 20p} -2m
+ {25*tper + tchange} -2m {25*tper + tchange + 20p} -3m
+ {26*tper + tchange} -3m {26*tper + tchange + 20p} -4m)
vcm cm 0 {vcm}
ep srcp cm vd 0 0.5
en srcn cm vd 0 -0.5
rsp srcp vinp 50
rsn srcn vinn 50

* clock phases from ideal sources, not from the clock generator, so that the DC sweep and the
* transient run on one netlist with one mismatch sample; dc holds the clock in track as the
* thresholds bench does, and pulse plays the phases from a rising clock edge at 0
vtrk trksrc 0 dc {vdd} pulse({vdd} 0 {trk_fall - tedge/2} {tedge} {tedge} {tper + trk_rise - trk_fall - tedge} {tper})
vtrkb trkbsrc 0 dc 0 pulse(0 {vdd} {trk_fall - tedge/2} {tedge} {tedge} {tper + trk_rise - trk_fall - tedge} {tper})
vrstb rstbsrc 0 dc {vdd} pulse({vdd} 0 {rstb_fall - tedge/2} {tedge} {tedge} {rstb_rise - rstb_fall - tedge} {tper})
vrst rstsrc 0 dc 0 pulse(0 {vdd} {rst_rise - tedge/2} {tedge} {tedge} {rst_fall - rst_rise - tedge} {tper})
vc1trk c1trksrc 0 dc {vdd} pulse({vdd} 0 {c1trk_fall - tedge/2} {tedge} {tedge} {c1trk_rise - c1trk_fall - tedge} {tper})
vc1ltch c1ltchsrc 0 dc 0 pulse(0 {vdd} {c1ltch_rise - tedge/2} {tedge} {tedge} {c1ltch_fall - c1ltch_rise - tedge} {tper})
vc1eqb c1eqbsrc 0 dc {vdd} pulse({vdd} 0 {c1eqb_fall - tedge/2} {tedge} {tedge} {c1eqb_rise - c1eqb_fall - tedge} {tper})
vc2clk c2clksrc 0 dc 0 pulse(0 {vdd} {c2clk_rise - tedge/2} {tedge} {tedge} {c2clk_fall - c2clk_rise - tedge} {tper})
rtrk trksrc trk 20
rtrkb trkbsrc trkb 20
rrstb rstbsrc rstb 20
rrst rstsrc rst 20
rc1trk c1trksrc c1trk 20
rc1ltch c1ltchsrc c1ltch 20
rc1eqb c1eqbsrc c1eqb 20
rc2clk c2clksrc c2clk 20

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
* StrongARMs of slice 16 and its neighbours; the other 28 are left out to save time
xs2m c1p_15 c1n_15 therm14 qb15 c2clk vdda vss comp2
xs2 c1p_16 c1n_16 therm15 qb16 c2clk vdda vss comp2
xs2p c1p_17 c1n_17 therm16 qb17 c2clk vdda vss comp2

* held-signal bus, clock wires and slice 16's register input, estimated
cwthp thp vss 120f
cwthn thn vss 120f
cwtrk trk vss 60f
cwtrkb trkb vss 60f
cwrstb rstb vss 60f
cwrst rst vss 60f
cwc1trk c1trk vss 60f
cwc1ltch c1ltch vss 60f
cwc1eqb c1eqb vss 60f
cwc2clk c2clk vss 60f
cwq therm15 vss 5f

* Sparse for the DC sweep, as KLU lost the operating point of some mismatch samples in the
* thresholds bench. The transient switches to KLU, 3.5 times faster than Sparse here, at
* reltol=1e-3, which takes 3.3 minutes against 5.3 at 1e-4. At nominal matching the looser
* tolerance moved the clocked threshold by 0.03 mV and each threshold after a decision of one sign
* by at most 0.13 mV.
.option sparse reltol=1e-4

.control
set num_threads=1
save vd prep_16 pren_16 c1p_16 c1n_16 trk rstb c1trk c1ltch c1eqb c2clk therm15 qb16 vdda

* DC threshold with the clock held in track
dc vd -25m 25m 1m
let vd = v(vd)
let pre = v(prep_16) - v(pren_16)
let c1 = v(c1p_16) - v(c1n_16)
set wr_singlescale
set wr_vecnames
wrdata chain_dc.txt vd pre c1
meas dc staircase_centre_v when c1=0 cross=1
echo chain: DC sweep written

* clocked decisions around it, on the same mismatch sample
alter vd dc = staircase_centre_v
option klu reltol=1e-3
tran 50p 70n
let vd = v(vd)
let pre = v(prep_16) - v(pren_16)
let c1 = v(c1p_16) - v(c1n_16)
let trk = v(trk)
let rstb = v(rstb)
let c1trk = v(c1trk)
let c1ltch = v(c1ltch)
let c1eqb = v(c1eqb)
let c2clk = v(c2clk)
let q = v(therm15)
let qb = v(qb16)
let vdda = v(vdda)
wrdata chain_tran.txt vd pre c1 trk rstb c1trk c1ltch c1eqb c2clk q qb vdda
echo chain: transient written
.endc
.end
