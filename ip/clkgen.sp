* Clock generator
.subckt clkgen clk trk trkb rstb rst c1trk c1ltch c1eqb c2clk encclk vdda vss

* input buffer
xi1 clkb clk vdda vss sg13g2_inv_2                         ; 27 ps into 5 fF at tt (delay table)
xi2 clkr clkb vdda vss sg13g2_inv_4                        ; drives two delay gates, six NAND and NOR inputs and the encoder clock buffer
xi3 clkrb clkr clkr vdda vss sg13g2_nand2_2                ; an inverter with a slow fall, so c1ltch rises about 30 to 60 ps after c1trk falls

* delays after the falling edge
xd1 clka clkb vdda vss sg13g2_dlygate4sd1_1                ; equaliser starts 1.5 times the StrongARM's slowest decision (160 ps at ss_cold) after c2clk rises
xd2 clkd clkr vdda vss sg13g2_dlygate4sd2_1                ; c2clk falls inside the equaliser pulse, 1.8 times the slowest decision after it rises
xd3 clkdb clkd vdda vss sg13g2_inv_2                       ; one NOR input only
xd4 clke clkd vdda vss sg13g2_dlygate4sd2_1                ; equaliser 370 ps at ss_cold, where 280 ps left up to 60 mV of a 0.6 V decision
xd5 clkrd clkr vdda vss sg13g2_dlygate4sd2_1               ; 190 ps at tt: the first comparator has grown tenfold before track starts

* first comparator track
xn1 t1 clkr clkd vdda vss sg13g2_nor2_2                    ; high from clkd's fall to the rising edge; one inv_8 of load, as a NOR rises slowly
xt2 t2 t1 vdda vss sg13g2_inv_8                            ; fan-out near 5 into three inv_16
xt3a c1trk t2 vdda vss sg13g2_inv_16                       ; 39 steering switches of 8 um and 60 fF of wire
xt3b c1trk t2 vdda vss sg13g2_inv_16
xt3c c1trk t2 vdda vss sg13g2_inv_16

* first comparator latch
xl1a l1 clkrb clka vdda vss sg13g2_nand2_2                 ; high from the rising edge until clka falls; two in parallel for the inv_8's input
xl1b l1 clkrb clka vdda vss sg13g2_nand2_2
xl2 l2 l1 vdda vss sg13g2_inv_8                            ; fan-out near 5 into three inv_16
xl3a c1ltch l2 vdda vss sg13g2_inv_16                      ; 39 latch-side steering switches of 8 um and wire
xl3b c1ltch l2 vdda vss sg13g2_inv_16
xl3c c1ltch l2 vdda vss sg13g2_inv_16

* first comparator equaliser
* Five inv_16 drive the 39 equaliser gates, because at ss_cold the pMOS equaliser conducts only
* near the bottom of c1eqb's swing and slow edges would eat the pulse.
xq1a e1 clka clke vdda vss sg13g2_nand2_2                  ; low while clka and clke are both high; two in parallel, since one ate the pulse
xq1b e1 clka clke vdda vss sg13g2_nand2_2
xq2a e2 e1 vdda vss sg13g2_inv_8                           ; two inv_8 into five inv_16
xq2b e2 e1 vdda vss sg13g2_inv_8
xq3a c1eqb e2 vdda vss sg13g2_inv_16
xq3b c1eqb e2 vdda vss sg13g2_inv_16
xq3c c1eqb e2 vdda vss sg13g2_inv_16
xq3d c1eqb e2 vdda vss sg13g2_inv_16
xq3e c1eqb e2 vdda vss sg13g2_inv_16

* track and hold switches
xa1 ta clkr clkrd vdda vss sg13g2_nand2_2
xt1 trk ta vdda vss sg13g2_inv_16                          ; two sampling switches of 80 um, the trkb inverter and wire; sets the sampling edge, 160 ps 90-10 % fall at ss_cold
xt2b trkb trk vdda vss sg13g2_inv_8                        ; two dummy switches of 40 um

* preamplifier reset
* A NAND of its own, so that the 39 reset gate pairs and their wire do not slow the sampling edge
xa2 tb clkr clkrd vdda vss sg13g2_nand2_2                  ; the same decode as trk's

* reset phase splitter
* tb reaches p2 through two inverters and p3 through one, and the cross-coupled pair pulls the
* two together, so rstb's rise and rst's fall leave here at one time. Without the pair, rst fell
* 30 to 41 ps before rstb rose.
xp1 p1 tb vdda vss sg13g2_inv_2
xp2 p2 p1 vdda vss sg13g2_inv_8                            ; with xp3, puts rst's fall within 12 ps of rstb's rise at every corner
xp3 p3 tb vdda vss sg13g2_inv_8
xk1 p2 p3 vdda vss sg13g2_inv_4
xk2 p3 p2 vdda vss sg13g2_inv_4

* rstb driver
xr1a r1 p2 vdda vss sg13g2_inv_8                           ; two inv_8, fan-out near 6 into six inv_16
xr1b r1 p2 vdda vss sg13g2_inv_8
xr2a rstb r1 vdda vss sg13g2_inv_16                        ; 39 pMOS reset gates of 24 um (0.9 to 1.1 pF of gate charge a swing) and wire
xr2b rstb r1 vdda vss sg13g2_inv_16
xr2c rstb r1 vdda vss sg13g2_inv_16
xr2d rstb r1 vdda vss sg13g2_inv_16
xr2e rstb r1 vdda vss sg13g2_inv_16
xr2f rstb r1 vdda vss sg13g2_inv_16

* rst driver
xs1a s1 p3 vdda vss sg13g2_inv_8                           ; four inv_8 into twelve inv_16
xs1b s1 p3 vdda vss sg13g2_inv_8
xs1c s1 p3 vdda vss sg13g2_inv_8
xs1d s1 p3 vdda vss sg13g2_inv_8
xs2a rst s1 vdda vss sg13g2_inv_16                         ; 39 nMOS reset gates of 60 um (about 2.1 pF) and wire, so twice rstb's drive
xs2b rst s1 vdda vss sg13g2_inv_16
xs2c rst s1 vdda vss sg13g2_inv_16
xs2d rst s1 vdda vss sg13g2_inv_16
xs2e rst s1 vdda vss sg13g2_inv_16
xs2f rst s1 vdda vss sg13g2_inv_16
xs2g rst s1 vdda vss sg13g2_inv_16
xs2h rst s1 vdda vss sg13g2_inv_16
xs2i rst s1 vdda vss sg13g2_inv_16
xs2j rst s1 vdda vss sg13g2_inv_16
xs2k rst s1 vdda vss sg13g2_inv_16
xs2l rst s1 vdda vss sg13g2_inv_16

* StrongARM clock
xc1 c2a clkr clkdb vdda vss sg13g2_nor2_2                  ; high from the falling edge until clkd falls
xc3 c2b c2a vdda vss sg13g2_inv_4                          ; fan-out near 4 into the inv_16
xc2 c2clk c2b vdda vss sg13g2_inv_16                       ; 31 StrongARM tails and their precharge gates

* encoder clock
xe1 encclk clkr vdda vss sg13g2_buf_2                      ; the encoder's clock pin and wire
.ends clkgen
