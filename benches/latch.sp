* Tokavel comparator latch, centre slice between neighbours of the other sign
.include ../ip/bias.sp
.include ../ip/preamp.sp
.include ../ip/comp1.sp
.include ../ip/comp2.sp
.include ../ip/clkgen.sp

.param fclk=4e8 vref=0.647

* supplies
vdda vdda 0 {vdd}
vss vss 0 0
vbsup bsup 0 {vdd}
ibias bsup ibias 100u

* clock through 50 ohm, starting high
vclk clksrc 0 pulse({vdd} 0 {0.5/fclk} 50p 50p {0.5/fclk - 50p} {1/fclk})
rclk clksrc clk 50

* centre input alternates +-1 mV after each latch edge, neighbours sit one LSB above and below
vin vin 0 pulse(1m -1m {1/fclk + 0.3n} 50p 50p {1/fclk - 50p} {2/fclk})
vref ref 0 {vref}
ecp inc ref vin 0 1
vlo inl inc 25m
vhi inh inc -25m
rcp inc inp 50
rlo inl inld 50
rhi inh inhd 50

* clocks and bias
xbias ibias ref vbn vbp vbpre vdda vss bias
xclk clk trk trkb rstb c1trk c1ltch c2clk encclk vdda vss clkgen

* three preamplifier slices with averaging resistors
xp1 inld ref ref ref p1p p1n rstb vbn vbpre vdda vss preamp
xp2 inp ref ref ref p2p p2n rstb vbn vbpre vdda vss preamp
xp3 inhd ref ref ref p3p p3n rstb vbn vbpre vdda vss preamp
xrp12 p1p p2p vss rppd w=1u l=6u
xrn12 p1n p2n vss rppd w=1u l=6u
xrp23 p2p p3p vss rppd w=1u l=6u
xrn23 p2n p3n vss rppd w=1u l=6u

* three first-comparator slices with averaging resistors
xc1 p1p p1n c1p1 c1n1 c1trk c1ltch vbn vdda vss comp1
xc2 p2p p2n c1p c1n c1trk c1ltch vbn vdda vss comp1
xc3 p3p p3n c1p3 c1n3 c1trk c1ltch vbn vdda vss comp1
xrq12 c1p1 c1p vss rppd w=0.5u l=18u
xrr12 c1n1 c1n vss rppd w=0.5u l=18u
xrq23 c1p c1p3 vss rppd w=0.5u l=18u
xrr23 c1n c1n3 vss rppd w=0.5u l=18u

* second comparator of the centre slice and its encoder load, estimated
xs2 c1p c1n q qb c2clk vdda vss comp2
cwq q vss 5f
cwenc encclk vss 10f

.tran 5p {6/fclk}

.control
set num_threads=1
run
let c1ltch = v(c1ltch)
let c2clk = v(c2clk)
let c1p = v(c1p)
let c1n = v(c1n)
let q = v(q)
let qb = v(qb)
let vdda = v(vdda)
set wr_singlescale
set wr_vecnames
wrdata latch.txt c1ltch c2clk c1p c1n q qb vdda
echo latch: record written
.endc
.end
