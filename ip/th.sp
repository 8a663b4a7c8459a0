* Track-and-hold
.subckt th vin vout trk trkb vbp vdda vss

* sampling switch
xsw vin trk hold vss sg13_lv_nmos w=40u l=0.13u ng=8       ; about 25 ohm at tt, 40 ps with 0.6 pF and the 50 ohm source

* half-size dummy on the hold node
xdm hold trkb hold vss sg13_lv_nmos w=20u l=0.13u ng=8     ; takes half the switch's channel charge

* hold capacitor
xch hold vss cap_cmim w=20u l=20u                          ; 0.6 pF, four times the follower's gate load, 0.12 mV kT/C

* pMOS follower, bulk on source
xfo vss hold vout vout sg13_lv_pmos w=320u l=0.3u ng=32    ; 1.5 uA/um at the 0.47 mA of tt, moderate inversion
xcs vout vbp vdda vdda sg13_lv_pmos w=980u l=1u ng=98      ; 3.5 times xdq, 0.47 mA at tt, 0.40 mA at ss_cold and 0.54 mA at ff_hot; L 1 um for a low gds at the top of the swing at ss_cold
.ends th
