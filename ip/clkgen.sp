* Clock generator
.subckt clkgen clk trk trkb rstb c1trk c1ltch c2clk encclk vdda vss

* input buffer
xi1 clkb clk vdda vss sg13g2_inv_2                         ; 27 ps into 5 fF at tt (delay table)
xi2 clkr clkb vdda vss sg13g2_inv_4

* first-comparator phases
xl1 c1ltch clkb vdda vss sg13g2_inv_16                     ; 39 steering gates and the trk and c2clk trees, about 0.4 pF
xl2 c1trk clkr vdda vss sg13g2_inv_16                      ; 39 steering gates, about 0.4 pF

* track and reset, taken from c1ltch so that they never lead it
xt1 trk c1ltch vdda vss sg13g2_buf_16                      ; two switches and trkb, about 0.25 pF, 70 ps after c1ltch at tt
xt2 trkb trk vdda vss sg13g2_inv_8                         ; two dummy switches, about 0.15 pF
xt3 rstb trk vdda vss sg13g2_inv_16                        ; 39 pMOS reset switches, about 0.5 pF

* second-comparator clock, delayed past the first comparator's regeneration
xc1 c2d1 c1ltch vdda vss sg13g2_dlygate4sd3_1              ; 374 ps at tt, 494 ps at ss_cold (delay table)
xc2 c2d2 c2d1 vdda vss sg13g2_buf_4
xc3 c2clk c2d2 vdda vss sg13g2_buf_16                      ; 31 StrongARM tails and precharge gates

* encoder clock
xe1 encclk clkr vdda vss sg13g2_buf_2
.ends clkgen
