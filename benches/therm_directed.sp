* Tokavel thermometer timing with slice 16 searched to its clocked threshold (design review F3)
.include converter.inc

* Four samples a cycle: minus full scale, the upward search level, plus full scale, the downward
* search level. Each search sample follows a full-scale sample of the other sign, so slice 16 must
* change its decision to follow it, and every other bit changes with about an LSB of overdrive or
* more.
* Each search level is bisected rather than set, because slice 16's clocked threshold moves with
* the last decision. A level starts at its centre and moves by step for two cycles, then by step/2,
* step/4 and so on down to stepmin, up if therm15 is low when it is read after its encoder clock
* edge and down if it is high. It closes in on the input whose decision only just reaches therm15,
* which is the slowest decision the encoder sees.
* The first cycle keeps the full step because the converter is still settling from its operating
* point, and the last nine cycles move by stepmin alone, so the level keeps crossing the threshold
* while the threshold still drifts towards mid-scale by about 25 uV a cycle.
* The centres sit about 19 mV towards the full-scale sample before them, because at ss_cold the
* follower outputs are still about 16 mV short of a 400 mV step when trk falls and their difference
* then moves by about 46 mV in the step's direction during hold (the follower's channel charge
* taken back from the floating hold node). Searches with an 8 times larger step from 0 and from
* -12 and +12 mV put the thresholds at -19.0 and +19.4 mV within 0.25 mV.
.param centre_up=-18.9m centre_down=19.35m step=0.25m stepmin={step/8} fs=0.4 cycles=13

* The input moves 0.65 ns after a rising edge, once the first comparators latch (0.50 ns at
* ss_cold) and before the track-and-holds track (0.78 ns), so they track the new sample for the
* whole phase as with a sine. A decision is read 0.3 to 0.5 ns into the period whose encoder clock
* edge registers it, which is after that edge (0.26 ns at ss_cold).
.param tper={1/fclk} tchange=0.65n tedge=20p tread=0.3n tread_width=0.2n
.param rate4={0.25*fclk} cint=1p

* selection of the four samples, summing to one at every instant
vsel0 sel0 0 pulse(1 0 {tper + tchange} {tedge} {tedge} {3*tper - tedge} {4*tper})
vsel1 sel1 0 pulse(0 1 {tper + tchange} {tedge} {tedge} {tper - tedge} {4*tper})
vsel2 sel2 0 pulse(0 1 {2*tper + tchange} {tedge} {tedge} {tper - tedge} {4*tper})
vsel3 sel3 0 pulse(0 1 {3*tper + tchange} {tedge} {tedge} {tper - tedge} {4*tper})

* search levels, each held on an ideal capacitor that starts at its centre
vcentup cenup 0 {centre_up}
vcentdn cendn 0 {centre_down}
rup lvlup cenup 1e15
cup lvlup 0 {cint}
rdn lvldn cendn 1e15
cdn lvldn 0 {cint}

* read windows, two periods after each search sample
* Each window's area is tread_width, so the charge of one window moves a level by one step.
vwup wup 0 pulse(0 1 {3*tper + tread} {tedge} {tedge} {tread_width - tedge} {4*tper})
vwdn wdn 0 pulse(0 1 {5*tper + tread} {tedge} {tedge} {tread_width - tedge} {4*tper})
bsup stepup 0 v = max({step} * pow(0.5, max(0, floor((time - {3*tper}) * {rate4}) - 1)), {stepmin})
bsdn stepdn 0 v = max({step} * pow(0.5, max(0, floor((time - {5*tper}) * {rate4}) - 1)), {stepmin})
bup 0 lvlup i = {cint / tread_width} * v(wup) * v(stepup) * tanh((0.5 * v(vdda) - v(therm15)) / 0.02)
bdn 0 lvldn i = {cint / tread_width} * v(wdn) * v(stepdn) * tanh((0.5 * v(vdda) - v(therm15)) / 0.02)

* differential input
bvd vd 0 v = -{fs} * v(sel0) + v(lvlup) * v(sel1) + {fs} * v(sel2) + v(lvldn) * v(sel3)
vcm cm 0 {vcm}
ep srcp cm vd 0 0.5
en srcn cm vd 0 -0.5

* 20 ps largest step, as in the sine decks
.tran 5p {(4*cycles + 2)*tper} 0 20p

.control
set num_threads=1
save v(vd) v(lvlup) v(lvldn) v(clk) v(xdut.trk) v(xdut.c1trk) v(xdut.c1ltch) v(xdut.c1eqb)
save v(xdut.c2clk) v(encclk) v(xdut.prep_16) v(xdut.pren_16) v(xdut.c1p_16) v(xdut.c1n_16)
save v(xdut.xc2.xs16.on) v(xdut.xc2.xs16.op) v(xdut.xc2.xs16.sn) v(xdut.xc2.xs16.sp)
save v(xdut.xc2.qb16) v(xdut.thp) v(xdut.thn) v(vdda)
save v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8)
save v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15) v(therm16)
save v(therm17) v(therm18) v(therm19) v(therm20) v(therm21) v(therm22) v(therm23) v(therm24)
save v(therm25) v(therm26) v(therm27) v(therm28) v(therm29) v(therm30)
run
let vd = v(vd)
let lvlup = v(lvlup)
let lvldn = v(lvldn)
let clk = v(clk)
let trk = v(xdut.trk)
let c1trk = v(xdut.c1trk)
let c1ltch = v(xdut.c1ltch)
let c1eqb = v(xdut.c1eqb)
let c2clk = v(xdut.c2clk)
let encclk = v(encclk)
let prep = v(xdut.prep_16)
let pren = v(xdut.pren_16)
let c1p = v(xdut.c1p_16)
let c1n = v(xdut.c1n_16)
let on = v(xdut.xc2.xs16.on)
let op = v(xdut.xc2.xs16.op)
let sn = v(xdut.xc2.xs16.sn)
let sp = v(xdut.xc2.xs16.sp)
let qb = v(xdut.xc2.qb16)
let thp = v(xdut.thp)
let thn = v(xdut.thn)
let vdda = v(vdda)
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
set wr_singlescale
set wr_vecnames
wrdata therm_directed.txt vd lvlup lvldn clk trk c1trk c1ltch c1eqb c2clk encclk prep pren c1p c1n on op sn sp qb thp thn vdda t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
echo therm_directed: record written
.endc
.end
