* Tokavel comparator latch: the mid-scale slice between its neighbours
* The slices take taps 19 to 21 of the real ladder and the clocks come from the real clock
* generator. The held signal is an ideal source through 50 ohm into the held-signal bus, so each
* sample is exact. Samples alternate +1 and -1 mV, or with repeat=1 run +1, +1, -1, -1 mV, so
* that each sign also follows itself. For the first four
* periods the signal sits at each sample; after that, at every trk edge it steps to the full scale
* opposite to the sample that the first comparator is then regenerating, as a 190 MHz input
* does, and returns to the next sample 1 ns after the clock edge, before the hold.
.include ../ip/bias.sp
.include ../ip/th.sp
.include ../ip/ladder.sp
.include ../ip/preamp.sp
.include ../ip/comp1.sp
.include ../ip/comp2.sp
.include ../ip/clkgen.sp

.param fclk=4e8 vcm=0.21 vspan=0.491 rref=2 fs=0.4 step=1m repeat=0

* supplies and references
vdda vdda 0 {vdd}
vss vss 0 0
vbsup bsup 0 {vdd}
ibias bsup vbn 100u
.include reference.inc

* clock through 50 ohm, starting high; rising edges at whole periods
vclk clksrc 0 pulse({vdd} 0 {0.5/fclk} 50p 50p {0.5/fclk - 50p} {1/fclk})
rclk clksrc clk 50

* held differential signal: each sample appears 0.8 ns after its clock edge, while the preamplifiers
* are reset, as the track-and-holds pass it; quiet for four periods, then a full-scale step at each
* trk edge, opposite to the sample being regenerated
vq vq 0 pulse({step} {-step} {(1 + repeat)/fclk + 0.8n} 20p 20p {(1 + repeat)/fclk - 20p} {(2 + 2*repeat)/fclk})
vs vs 0 pulse(1 -1 {1/fclk} 20p 20p {(1 + repeat)/fclk - 20p} {(2 + 2*repeat)/fclk})
vk vk 0 pwl(0 0 {4/fclk} 0 {4/fclk + 20p} 1)
bd vd 0 v = v(vq) + v(vk) * v(vs) * (fs - step)
+ * 0.5 * (1 + tanh((v(trk) - 0.6) / 0.03))
+ * (1 - min(1, max(0, (time - floor(time * fclk) / fclk - 1n) / 0.1n)))
esp srcp refmid vd 0 0.5
esn srcn refmid vd 0 -0.5
rsp srcp thp 50
rsn srcn thn 50

* clocks, bias and the ladder
xbias vbn tap20 vbp vbpre vbpc vdda vss bias
xclk clk trk trkb rstb rst c1trk c1ltch c1eqb c2clk encclk vdda vss clkgen
xlad vrt vrb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 vss ladder
vlo tap19 reflo 0
vmid tap20 refmid 0
vhi tap21 refhi 0

* the held-signal bus with the other 36 slices' pair gates, estimated: 36 x 23 fF + 120 fF a side
cthp thp vss 0.95p
cthn thn vss 0.95p

* slices 15, 16 and 17 (preamplifiers, first comparators and the arrays' averaging resistors)
.include latch_network.inc

* The slices carry no added output load: with its dummy fingers listed, the schematic slice's
* output is within 1 fF of the extracted array's (the array bench's out_cap_ff, both ways)

* second comparator of the centre slice, its encoder load, and the clock wires with the gates of
* the other slices' StrongARMs and the track-and-holds' switches, estimated from the gate
* capacitance tables (0.8 fF/um at L = 0.13 um), each with 60 fF of wire
xs2 cmidp cmidn q qb c2clk vdda vss comp2
cwq q vss 5f
cwenc encclk vss 10f
cwtrk trk vss 125f
cwtrkb trkb vss 95f
cwrstb rstb vss 60f
cwrst rst vss 60f
cwc1trk c1trk vss 60f
cwc1ltch c1ltch vss 60f
cwc1eqb c1eqb vss 60f
cwc2clk c2clk vss 300f

* inputs of the other first comparators, one LSB of preamplifier output either way
eloadc loadc 0 vbpre 0 1
vloadhi loadhi loadc 0.075
vloadlo loadlo loadc -0.075

* reset switches of the other 36 slices at the outputs' level, as devices rather than
* capacitors, because their gate capacitance nearly doubles when they conduct
xlrsp loadc rstb loadc vdda sg13_lv_pmos w=24u l=0.13u ng=3 m=36
xlrsn loadc rst loadc vss sg13_lv_nmos w=60u l=0.13u ng=5 m=36

* the SR latch starts in a defined state
.ic v(q)=0

* ngspice's own sparse solver: with KLU this network (36 load comparators regenerating on
* isolated outputs) took 189 s for the first 0.5 ns at tt, with Sparse 1.7 s
.options sparse
.tran 5p {12/fclk}

.control
set num_threads=1
save v(c1trk) v(c1ltch) v(c1eqb) v(c2clk) v(trk) v(cmidp) v(cmidn) v(q) v(qb) v(vdda) v(vd) v(thp) v(thn)
save v(clk) v(rstb) v(rst) v(pmidp) v(pmidn)
run
let c1trk = v(c1trk)
let c1ltch = v(c1ltch)
let c1eqb = v(c1eqb)
let c2clk = v(c2clk)
let trk = v(trk)
let c1p = v(cmidp)
let c1n = v(cmidn)
let q = v(q)
let qb = v(qb)
let vdda = v(vdda)
let vd = v(vd)
let held = v(thp) - v(thn)
let clk = v(clk)
let rstb = v(rstb)
let rst = v(rst)
let pmidp = v(pmidp)
let pmidn = v(pmidn)
set wr_singlescale
set wr_vecnames
wrdata latch.txt clk c1trk c1ltch c1eqb c2clk trk rstb rst c1p c1n q qb vdda vd held pmidp pmidn
echo latch: record written
.endc
.end
