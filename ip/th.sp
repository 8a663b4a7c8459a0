* Track-and-hold
.subckt th vin vout trk trkb vbp vdda vss

* sampling switch
xsw vin trk hold vss sg13_lv_nmos w=40u l=0.13u ng=8       ; about 25 ohm at tt, 40 ps with 0.6 pF and the 50 ohm source

* half-size dummy on the hold node
xdm hold trkb hold vss sg13_lv_nmos w=20u l=0.13u ng=8     ; takes half the switch's channel charge

* hold capacitor
xch hold vss cap_cmim w=20u l=20u                          ; 0.6 pF, four times the follower's gate load, 0.12 mV kT/C

* pMOS follower, bulk on source
xfo vss hold vout vout sg13_lv_pmos w=320u l=0.3u ng=32    ; 1.6 uA/um at 0.5 mA, gm/ID 14, Vsg 0.47 V tt and 0.52 V ss_cold (th bench)
xcs vout vbp vdda vdda sg13_lv_pmos w=700u l=0.5u ng=70    ; 0.5 mA, five times the bias diode at 0.71 uA/um, slews 0.7 V/ns into 0.7 pF
.ends th
