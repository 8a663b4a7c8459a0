* Clock generator
.subckt clkgen clk trk trkb rstb c1trk c1ltch c1eqb c2clk encclk vdda vss

* input buffer
xi1 clkb clk vdda vss sg13g2_inv_2                         ; 27 ps into 5 fF at tt (delay table)
xi2 clkr clkb vdda vss sg13g2_inv_4
xi3 clkrb clkr clkr vdda vss sg13g2_nand2_2                ; an inverter with a slow fall, so c1ltch rises about 30 to 60 ps after c1trk falls

* delays after the falling edge
xd1 clka clkb vdda vss sg13g2_dlygate4sd1_1                ; equaliser starts 1.5 times the StrongARM's slowest decision (160 ps at ss_cold) after c2clk rises
xd2 clkd clkr vdda vss sg13g2_dlygate4sd2_1                ; c2clk falls inside the equaliser pulse, 1.8 times the slowest decision after it rises
xd3 clkdb clkd vdda vss sg13g2_inv_2
xd4 clke clkd vdda vss sg13g2_dlygate4sd2_1                ; equaliser 370 ps at ss_cold, where 280 ps left up to 60 mV of a 0.6 V decision
xd5 clkrd clkr vdda vss sg13g2_dlygate4sd2_1               ; 190 ps at tt: the first comparator has grown tenfold before track starts

* first comparator track
xn1 t1 clkr clkd vdda vss sg13g2_nor2_2
xt2 t2 t1 vdda vss sg13g2_inv_8
xt3a c1trk t2 vdda vss sg13g2_inv_16
xt3b c1trk t2 vdda vss sg13g2_inv_16
xt3c c1trk t2 vdda vss sg13g2_inv_16

* first comparator latch
xl1a l1 clkrb clka vdda vss sg13g2_nand2_2
xl1b l1 clkrb clka vdda vss sg13g2_nand2_2
xl2 l2 l1 vdda vss sg13g2_inv_8
xl3a c1ltch l2 vdda vss sg13g2_inv_16
xl3b c1ltch l2 vdda vss sg13g2_inv_16
xl3c c1ltch l2 vdda vss sg13g2_inv_16

* first comparator equaliser
* Five inv_16 drive the 39 equaliser gates, because at ss_cold the pMOS equaliser conducts only
* near the bottom of c1eqb's swing and slow edges would eat the pulse.
xq1a e1 clka clke vdda vss sg13g2_nand2_2
xq1b e1 clka clke vdda vss sg13g2_nand2_2
xq2a e2 e1 vdda vss sg13g2_inv_8
xq2b e2 e1 vdda vss sg13g2_inv_8
xq3a c1eqb e2 vdda vss sg13g2_inv_16
xq3b c1eqb e2 vdda vss sg13g2_inv_16
xq3c c1eqb e2 vdda vss sg13g2_inv_16
xq3d c1eqb e2 vdda vss sg13g2_inv_16
xq3e c1eqb e2 vdda vss sg13g2_inv_16

* track and hold switches
xa1 ta clkr clkrd vdda vss sg13g2_nand2_2
xt1 trk ta vdda vss sg13g2_inv_16
xt2b trkb trk vdda vss sg13g2_inv_8

* preamplifier reset
* A NAND of its own, so that the 39 reset gates and their wire do not slow the sampling edge
xa2 tb clkr clkrd vdda vss sg13g2_nand2_2
xr1 r1 tb vdda vss sg13g2_inv_8
xr2a rstb r1 vdda vss sg13g2_inv_16
xr2b rstb r1 vdda vss sg13g2_inv_16
xr2c rstb r1 vdda vss sg13g2_inv_16

* StrongARM clock
xc1 c2a clkr clkdb vdda vss sg13g2_nor2_2
xc3 c2b c2a vdda vss sg13g2_inv_4
xc2 c2clk c2b vdda vss sg13g2_inv_16

* encoder clock
xe1 encclk clkr vdda vss sg13g2_buf_2
.ends clkgen
