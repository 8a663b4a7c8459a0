* First comparator slice
.subckt comp1 inp inn outp outn trk ltch vbn vdda vss

* input pair
xi1 outn inp st vss sg13_lv_nmos w=8u l=0.5u              ; 4 um2 for 2.8 mV pair offset, gm/ID 11 at 60 uA (tables)
xi2 outp inn st vss sg13_lv_nmos w=8u l=0.5u

* latch pair
xl1 outn outp sl vss sg13_lv_nmos w=16u l=0.13u ng=2      ; gm/ID 17 at 60 uA, so the latch beats the loads and both neighbours
xl2 outp outn sl vss sg13_lv_nmos w=16u l=0.13u ng=2

* current steering
xs1 st trk tail vss sg13_lv_nmos w=4u l=0.13u             ; switch, about 30 mV at 120 uA
xs2 sl ltch tail vss sg13_lv_nmos w=4u l=0.13u
xt tail vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=12       ; 120 uA at gm/ID 18

* shared diode loads with a quarter-size cross-coupled pair
xdp outp outp vdda vdda sg13_lv_pmos w=8u l=0.13u         ; gm/ID 12, Vsg 0.53 V tt (tables)
xdn outn outn vdda vdda sg13_lv_pmos w=8u l=0.13u
xxp outp outn vdda vdda sg13_lv_pmos w=2u l=0.13u         ; cancels a fifth of the diode conductance, more than that holds the old decision
xxn outn outp vdda vdda sg13_lv_pmos w=2u l=0.13u
.ends comp1
