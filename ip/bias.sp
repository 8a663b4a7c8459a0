* Bias generator
.subckt bias ibias vmid vbn vbp vbpre vbpc vdda vss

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

* first-comparator current-source bias
* Half of a balanced first-comparator slice in track, its diode and current source both wired as
* diodes, so vbpc puts a slice output at this level and the diode's share is the width ratio.
xqt qt vbn vss vss sg13_lv_nmos w=45u l=0.5u ng=9         ; half the slice's tail, 90 uA
xqs qs vdda qt vss sg13_lv_nmos w=4u l=0.13u              ; half a steering switch, on
xqi vbpc vbpre qs vss sg13_lv_nmos w=16u l=0.3u ng=4      ; one input device at the preamplifier's balanced output level
xqd vbpc vbpc vdda vdda sg13_lv_pmos w=7u l=0.3u ng=2     ; the slice's diode
xqc vbpc vbpc vdda vdda sg13_lv_pmos w=77u l=0.3u ng=22   ; the slice's current source
xqk vdda vbpc cap_cmim w=30u l=30u                        ; 1.35 pF against the kick of every output through the sources' Cgd
.ends bias
