* Bias generator
.subckt bias ibias vbn vbp vdda vss

* input diode
xin ibias ibias vss vss sg13_lv_nmos w=12u l=1u ng=2      ; 100 uA from the bench, gm/ID 8 at L 1 (tables)

* mirror to the pMOS diode
xmp vbp ibias vss vss sg13_lv_nmos w=12u l=1u ng=2        ; copies the input, 100 uA
xdp vbp vbp vdda vdda sg13_lv_pmos w=100u l=0.5u ng=10    ; 1 uA/um, gm/ID 15, Vsg 0.45 V tt and 0.51 V ss_cold (tables)

* pMOS mirror back to the nMOS rail diode
xmn vbn vbp vdda vdda sg13_lv_pmos w=100u l=0.5u ng=10    ; 100 uA, same density as xdp
xdn vbn vbn vss vss sg13_lv_nmos w=50u l=0.5u ng=10       ; 2 uA/um, gm/ID 18, so every tail needs only about 0.12 V

* rail decoupling
xcn vbn vss cap_cmim w=20u l=20u                          ; 0.6 pF holds vbn against the comparators' tail kicks
xcp vdda vbp cap_cmim w=20u l=20u                         ; 0.6 pF, vbp follows vdda
.ends bias
