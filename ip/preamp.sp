* Preamplifier slice
.subckt preamp inp inn refp refn outp outn rstb vbn vbp vdda vss

* pair on the p input and its tap
xa1 outn inp sa vss sg13_lv_nmos w=5u l=0.25u             ; 40 uA, 8 uA/um, gm/ID 12 (L 0.3 table), 1.25 um2 for 5 mV pair offset
xa2 outp refp sa vss sg13_lv_nmos w=5u l=0.25u
xta sa vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=8         ; 80 uA at gm/ID 18, about 0.12 V of headroom

* pair on the n input and its tap
xb1 outp inn sb vss sg13_lv_nmos w=5u l=0.25u
xb2 outn refn sb vss sg13_lv_nmos w=5u l=0.25u
xtb sb vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=8

* diode loads
xdp outp outp vdda vdda sg13_lv_pmos w=16u l=0.3u ng=2     ; about 15 uA, gm/ID 17, Vsg 0.43 V tt (tables)
xdn outn outn vdda vdda sg13_lv_pmos w=16u l=0.3u ng=2

* parallel current sources
xcp outp vbp vdda vdda sg13_lv_pmos w=68u l=0.5u ng=8      ; 68 uA of the 80 uA, mirrored from the bias diode
xcn outn vbp vdda vdda sg13_lv_pmos w=68u l=0.5u ng=8

* reset switch
xrs outp rstb outn vdda sg13_lv_pmos w=8u l=0.13u         ; pMOS, because an nMOS at the 0.7 V output level barely conducts
.ends preamp
