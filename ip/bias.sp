* Bias generator
.subckt bias ibias vmid vbn vbp vbpre vdda vss

* input diode
xin ibias ibias vss vss sg13_lv_nmos w=12u l=1u ng=2      ; 100 uA from the bench, gm/ID 8 at L 1 (tables)

* mirror to the pMOS diode
xmp pb ibias vss vss sg13_lv_nmos w=12u l=1u ng=2         ; copies the input, 100 uA
xdp pb pb vdda vdda sg13_lv_pmos w=100u l=0.5u ng=10      ; 1 uA/um, gm/ID 15, Vsg 0.45 V tt and 0.51 V ss_cold (tables)

* pMOS mirror back to the nMOS rail diode
xmn vbn pb vdda vdda sg13_lv_pmos w=100u l=0.5u ng=10     ; 100 uA, same density as xdp
xdn vbn vbn vss vss sg13_lv_nmos w=50u l=0.5u ng=10       ; 2 uA/um, gm/ID 18, so every tail needs only about 0.12 V

* track-and-hold current-source bias
xmq vbp ibias vss vss sg13_lv_nmos w=12u l=1u ng=2        ; 100 uA
xdq vbp vbp vdda vdda sg13_lv_pmos w=140u l=0.5u ng=14    ; 0.71 uA/um, gm/ID 17, so the follower's source keeps saturation at the top at ss_cold

* preamplifier half-slice replica
* Its load is the slice's diode and current source, both wired as diodes, so vbpre puts a slice
* output at this level at balance and the diode's share is the width ratio at every corner.
xrt rs vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=8         ; the slice's tail, 80 uA
xrp1 vbpre vmid rs vss sg13_lv_nmos w=8u l=0.5u           ; two pair devices at the ladder midpoint, 40 uA each as at balance
xrp2 vbpre vmid rs vss sg13_lv_nmos w=8u l=0.5u
xrd vbpre vbpre vdda vdda sg13_lv_pmos w=12u l=0.3u ng=2  ; the slice's diode load
xrc vbpre vbpre vdda vdda sg13_lv_pmos w=90u l=0.3u ng=15 ; the slice's current source

* rail decoupling
xcn vbn vss cap_cmim w=20u l=20u                          ; 0.6 pF holds vbn against the comparators' tail kicks
xcp vdda vbp cap_cmim w=20u l=20u                         ; 0.6 pF, vbp follows vdda
xcr vdda vbpre cap_cmim w=20u l=20u                       ; 0.6 pF against the kick of 78 current sources' Cgd
.ends bias
