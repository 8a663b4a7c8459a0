* Clock generator
* The track-and-holds sample at the falling clock edge through two gates, so the preamplifiers
* amplify for nearly half a period at every corner. c1ltch rises just after c1trk falls at the
* rising edge (break before make, so the first comparator keeps what it tracked). c2clk rises at
* the falling edge, so the first comparator regenerates for half a period at every corner. One
* delay gate later, when the StrongARM has decided, c2clk falls, c1ltch falls, c1trk rises and
* c1eqb pulses low for a longer delay gate, joining the first comparator's outputs while its
* input pair tracks and its latch pair is off.
.subckt clkgen clk trk trkb rstb c1trk c1ltch c1eqb c2clk encclk vdda vss

* input buffer
xi1 clkb clk vdda vss sg13g2_inv_2                         ; 27 ps into 5 fF at tt (delay table)
xi2 clkr clkb vdda vss sg13g2_inv_4                        ; drives two NORs, a NAND, a delay gate and the encoder clock

* hold of the first comparator's decision after the falling edge
xd1 clkd clkr vdda vss sg13g2_dlygate4sd2_1               ; 190 ps at tt, 290 ps at ss_cold (delay table): the StrongARM's decision after c2clk
xd2 clke clkd vdda vss sg13g2_dlygate4sd3_1                ; 370 ps at tt (delay table): the equaliser pulse, long enough to pass three stages whole

* first-comparator phases; each gate and its wire take about 0.7 pF (39 steering switches of
* 8 um by 0.13 um, or 39 pMOS equalisers of 12 um by 0.13 um, and 60 fF), so each phase ends in
* three inv_16, driven through an inv_8 for a fan-out near 5 at every stage
xn1 t1 clkr clkd vdda vss sg13g2_nor2_2                    ; high from clkd's fall to the rising edge; loaded by one inv_8 only, as a NOR rises slowly
xt2 t2 t1 vdda vss sg13g2_inv_8
xt3a c1trk t2 vdda vss sg13g2_inv_16
xt3b c1trk t2 vdda vss sg13g2_inv_16
xt3c c1trk t2 vdda vss sg13g2_inv_16
xn2 l1 clkr clkd vdda vss sg13g2_or2_2                     ; high from the rising edge to clkd's fall; one stage more than t1,
xl2 l2 l1 vdda vss sg13g2_inv_8                            ; so c1ltch rises after c1trk falls
xl3a c1ltch l2 vdda vss sg13g2_inv_16
xl3b c1ltch l2 vdda vss sg13g2_inv_16
xl3c c1ltch l2 vdda vss sg13g2_inv_16

* first-comparator equaliser: low from clkd's fall to clke's fall
xq0 clkdb clkd vdda vss sg13g2_inv_2                       ; also gives c2clk its end
xq1 e1 clkdb clke vdda vss sg13g2_nand2_2                  ; low while clkd is low and clke still high
xq2 e2 e1 vdda vss sg13g2_inv_8
xq3a c1eqb e2 vdda vss sg13g2_inv_16
xq3b c1eqb e2 vdda vss sg13g2_inv_16
xq3c c1eqb e2 vdda vss sg13g2_inv_16

* track and reset: rise one delay gate after the rising edge, after c1ltch, so the step that the
* track-and-holds pass reaches a first comparator that has already regenerated; fall at the falling
* edge through two gates, which is the sampling instant
xt6 clkrd clkr vdda vss sg13g2_dlygate4sd2_1               ; 190 ps at tt: the first comparator has grown tenfold before track starts
xa1 ta clkr clkrd vdda vss sg13g2_nand2_2                  ; falls with clkr, rises with the delayed copy
xt1 trk ta vdda vss sg13g2_inv_16                          ; two switches, trkb and rstb, about 0.25 pF
xt2b trkb trk vdda vss sg13g2_inv_8                        ; two dummy switches, about 0.15 pF
xt3t rstb trk vdda vss sg13g2_inv_16                       ; 39 pMOS reset switches, about 0.3 pF

* second-comparator clock: rises at the falling clock edge and falls with clkd, as c1trk rises and
* the equaliser starts, so the StrongARM's precharge kick lands while the first comparator's
* outputs are being joined
xc1 c2a clkr clkdb vdda vss sg13g2_nor2_2                  ; high from the falling edge until clkd falls
xc3 c2b c2a vdda vss sg13g2_inv_4
xc2 c2clk c2b vdda vss sg13g2_inv_16                       ; 31 StrongARM tails and precharge gates

* encoder clock
xe1 encclk clkr vdda vss sg13g2_buf_2
.ends clkgen
