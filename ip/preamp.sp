* Preamplifier slice
.subckt preamp inp inn refp refn outp outn rstb rst vbn vbp vdda vss

* pair on the p input and its tap
xa1 outn inp sa vss sg13_lv_nmos w=8u l=0.5u              ; 40 uA at gm/ID 13.5, Vgs 0.45 V at ss_cold, so the tail keeps 0.1 V at slice 1
xa2 outp refp sa vss sg13_lv_nmos w=8u l=0.5u
xta sa vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=8         ; 80 uA at gm/ID 18, the rail diode's density and L

* pair on the n input and its tap
xb1 outp inn sb vss sg13_lv_nmos w=8u l=0.5u
xb2 outn refn sb vss sg13_lv_nmos w=8u l=0.5u
xtb sb vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=8

* diode loads
xdp outp outp vdda vdda sg13_lv_pmos w=12u l=0.3u ng=2     ; 12 of 102 um, so 9.4 uA of 80 at balance whatever the corner
xdn outn outn vdda vdda sg13_lv_pmos w=12u l=0.3u ng=2

* parallel current sources
xcp outp vbp vdda vdda sg13_lv_pmos w=90u l=0.3u ng=15     ; same L and finger as the diode, gate from the bias replica
xcn outn vbp vdda vdda sg13_lv_pmos w=90u l=0.3u ng=15

* complementary reset switch
xrs outp rstb outn vdda sg13_lv_pmos w=24u l=0.13u ng=3   ; 2.3 kohm at the 0.59 V output level of ss_cold; 40 um left 0.6 mV there but lost 1 mV decisions at ff_hot
xrn outp rst outn vss sg13_lv_nmos w=60u l=0.13u ng=5     ; 2.7 kohm at 0.59 V and 0.5 kohm at the 0.53 V of a full-scale step at ss_cold, where the pMOS has 11 kohm; 60 um leaves 0.87 mV there, 48 um 1.35 mV; an odd count puts one outer diffusion on each output

* dummy fingers at the island ends, gate and outer diffusion on the rail
xdd1 outn vss vss vss sg13_lv_nmos w=8u l=0.5u            ; outn end of the p-input pair
xdd2 outp vss vss vss sg13_lv_nmos w=8u l=0.5u            ; outp end of the p-input pair
xdd3 outp vss vss vss sg13_lv_nmos w=8u l=0.5u            ; outp end of the n-input pair
xdd4 outn vss vss vss sg13_lv_nmos w=8u l=0.5u            ; outn end of the n-input pair
xdd5 outp vdda vdda vdda sg13_lv_pmos w=6u l=0.3u         ; outp end of the current sources
xdd6 outn vdda vdda vdda sg13_lv_pmos w=6u l=0.3u         ; outn end of the current sources
xdd7 outp vdda vdda vdda sg13_lv_pmos w=8u l=0.13u        ; outp end of the pMOS reset switch
xdd8 outn vdda vdda vdda sg13_lv_pmos w=8u l=0.13u        ; outn end of the pMOS reset switch
xdd9 outp vss vss vss sg13_lv_nmos w=12u l=0.13u         ; outp end of the nMOS reset switch
xdd10 outn vss vss vss sg13_lv_nmos w=12u l=0.13u        ; outn end of the nMOS reset switch
.ends preamp
