* Second comparator slice
.subckt comp2 inp inn q qb clk vdda vss

* clocked tail and input pair
xt tl clk vss vss sg13_lv_nmos w=4u l=0.13u               ; twice the pair, so the pair sets the speed
xi1 x inp tl vss sg13_lv_nmos w=2u l=0.13u                ; the first comparator has already gained 10 or more, so small is enough
xi2 y inn tl vss sg13_lv_nmos w=2u l=0.13u

* cross-coupled inverters
xn1 on op x vss sg13_lv_nmos w=1u l=0.13u                ; half the pair, enough to regenerate once x and y part
xn2 op on y vss sg13_lv_nmos w=1u l=0.13u
xp1 on op vdda vdda sg13_lv_pmos w=1u l=0.13u            ; restores the high side to vdda after the decision
xp2 op on vdda vdda sg13_lv_pmos w=1u l=0.13u

* precharge high
xr1 on clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u          ; outputs high in precharge, so the NAND latch holds
xr2 op clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xr3 x clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u           ; inner nodes too, to clear the last decision
xr4 y clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u

* NAND SR latch
xq1 q on vdda vdda sg13_lv_pmos w=1u l=0.13u              ; q rises when on falls, that is when inp is higher
xq2 q qb vdda vdda sg13_lv_pmos w=1u l=0.13u              ; minimum-size NAND, the load is one register input
xq3 q on qm vss sg13_lv_nmos w=1u l=0.13u                 ; series pair of the same size, the latch only holds
xq4 qm qb vss vss sg13_lv_nmos w=1u l=0.13u
xb1 qb op vdda vdda sg13_lv_pmos w=1u l=0.13u             ; mirror of xq1 so both StrongARM outputs see one load
xb2 qb q vdda vdda sg13_lv_pmos w=1u l=0.13u
xb3 qb op bm vss sg13_lv_nmos w=1u l=0.13u
xb4 bm q vss vss sg13_lv_nmos w=1u l=0.13u
.ends comp2
