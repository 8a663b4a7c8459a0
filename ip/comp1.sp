* First comparator slice
* The differential and latch pairs share pMOS diode loads. The diodes carry only a twelfth of the
* current beside parallel current sources biased from a replica (vbpc), so the load's conductance
* is small and the same share at every corner, and the latch pair beats it and both neighbours.
* The outputs are joined by a pMOS equaliser at the start of track, which clears the last decision.
.subckt comp1 inp inn outp outn trk ltch eqb vbn vbpc vdda vss

* input pair
xi1 outn inp st vss sg13_lv_nmos w=16u l=0.3u ng=4         ; 4.8 um2 for 2.5 mV pair offset, gm/ID 15 at 80 uA, Vgs 0.47 V at ss_cold (tables)
xi2 outp inn st vss sg13_lv_nmos w=16u l=0.3u ng=4

* latch pair
xl1 outn outp sl vss sg13_lv_nmos w=12u l=0.3u ng=3        ; 1.1 mS at 80 uA (gm/ID 13.5), three times the 0.36 mS load of diode, both 9.5 kohm neighbours and gds
xl2 outp outn sl vss sg13_lv_nmos w=12u l=0.3u ng=3

* current steering
xs1 st trk tail vss sg13_lv_nmos w=8u l=0.13u ng=2         ; switch, about 25 mV at 160 uA
xs2 sl ltch tail vss sg13_lv_nmos w=8u l=0.13u ng=2
xt tail vbn vss vss sg13_lv_nmos w=80u l=0.5u ng=16        ; 160 uA at the rail diode's 2 uA/um and L

* shared diode loads
xdp outp outp vdda vdda sg13_lv_pmos w=4u l=0.3u           ; 4 of 48 um, planned 6.7 uA of 80 at balance; the neighbours' level takes part of it (thresholds prints comp1_diode_ua)
xdn outn outn vdda vdda sg13_lv_pmos w=4u l=0.3u

* parallel current sources
xcp outp vbpc vdda vdda sg13_lv_pmos w=44u l=0.3u ng=11    ; same L and finger as the diode, gate from the bias replica; no wider, its drain is most of the load
xcn outn vbpc vdda vdda sg13_lv_pmos w=44u l=0.3u ng=11

* equaliser: joins the outputs for one delay gate at the start of track, while the latch pair is
* off and the input pair tracks; a pMOS, so that it is strongly on at the outputs' level
xeq outp eqb outn vdda sg13_lv_pmos w=12u l=0.13u ng=4     ; about 0.5 kohm at tt, 1.5 kohm at ss_cold, where the outputs' level leaves it little overdrive

* kickback neutralisation
xnp inp outp cap_cmim w=2.2u l=2.2u                        ; 7 fF, the input device's gate-drain overlap, so output steps reach the preamplifier as common mode
xnn inn outn cap_cmim w=2.2u l=2.2u
.ends comp1
