* Second comparator slice
.subckt comp2 inp inn q qb clk vdda vss

* clocked tail and input pair
xt tl clk vss vss sg13_lv_nmos w=8u l=0.13u ng=2          ; twice the pair, so the pair sets the speed
xi1 x inp tl vss sg13_lv_nmos w=4u l=0.13u                ; decides in 0.2 ns at ss_cold, where its inputs sit near 0.55 V
xi2 y inn tl vss sg13_lv_nmos w=4u l=0.13u

* cross-coupled inverters
xn1 on op x vss sg13_lv_nmos w=2u l=0.13u                ; half the pair, enough to regenerate once x and y part
xn2 op on y vss sg13_lv_nmos w=2u l=0.13u
xp1 on op vdda vdda sg13_lv_pmos w=2u l=0.13u            ; restores the high side to vdda after the decision
xp2 op on vdda vdda sg13_lv_pmos w=2u l=0.13u

* precharge high
xr1 on clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u          ; outputs high in precharge, so the NAND latch holds
xr2 op clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xr3 x clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u           ; inner nodes too, to clear the last decision
xr4 y clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u

* two inverters on each output, so both StrongARM outputs see one fixed gate load whatever
* the SR latch holds, and the latch keeps its active-low inputs (high in precharge)
xu1 onb on vdda vdda sg13_lv_pmos w=1u l=0.13u            ; minimum inverter, 2 fF on the StrongARM output
xu2 onb on vss vss sg13_lv_nmos w=0.5u l=0.13u
xu3 sn onb vdda vdda sg13_lv_pmos w=1u l=0.13u            ; restores the polarity of on
xu4 sn onb vss vss sg13_lv_nmos w=0.5u l=0.13u
xv1 opb op vdda vdda sg13_lv_pmos w=1u l=0.13u            ; the same on the other output
xv2 opb op vss vss sg13_lv_nmos w=0.5u l=0.13u
xv3 sp opb vdda vdda sg13_lv_pmos w=1u l=0.13u
xv4 sp opb vss vss sg13_lv_nmos w=0.5u l=0.13u

* NAND SR latch
xq1 q sn vdda vdda sg13_lv_pmos w=1u l=0.13u              ; q rises when on falls, that is when inp is higher
xq2 q qb vdda vdda sg13_lv_pmos w=1u l=0.13u              ; minimum pull-up, the load is one register input
xq3 q sn qm vss sg13_lv_nmos w=2u l=0.13u                 ; series pair twice as wide, so q and qb part within 60 ps at ss_cold
xq4 qm qb vss vss sg13_lv_nmos w=2u l=0.13u
xb1 qb sp vdda vdda sg13_lv_pmos w=1u l=0.13u             ; mirror of xq1
xb2 qb q vdda vdda sg13_lv_pmos w=1u l=0.13u
xb3 qb sp bm vss sg13_lv_nmos w=2u l=0.13u
xb4 bm q vss vss sg13_lv_nmos w=2u l=0.13u
.ends comp2
