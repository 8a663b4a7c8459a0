* Track-and-hold
.subckt th vin vout trk trkb vbp vdda vss

* sampling switch
xsw vin trk hold vss sg13_lv_nmos w=80u l=0.13u ng=16      ; about 12 ohm at tt, 75 ps with 1.2 pF and the 50 ohm source

* half-size dummy on the hold node
xdm hold trkb hold vss sg13_lv_nmos w=40u l=0.13u ng=16    ; takes half the switch's channel charge

* hold capacitor
xch hold vss cap_cmim w=28u l=28u                          ; 1.2 pF, 0.08 mV differential kT/C: the follower's gate-source charge, which moves while it slews after a full-scale step, shares with it; 0.6 pF let the held signal move 40 mV at ss_cold

* pMOS follower, bulk on source
xfo vss hold vout vout sg13_lv_pmos w=480u l=0.3u ng=48    ; 1.46 uA/um at the 0.70 mA of tt, moderate inversion, as 320 um at 0.47 mA was
xcs vout vbp vdda vdda sg13_lv_pmos w=1470u l=1u ng=147    ; 5.25 times xdq, 0.70 mA at tt (the architecture's budget), so the output slews up into its 1 pF load within the track phase at ss_cold; L 1 um for a low gds at the top of the swing at ss_cold
.ends th
