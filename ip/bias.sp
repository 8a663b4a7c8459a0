* Bias generator
* vbn is the node of the diode that takes the bench's 100 uA itself, so no mirror chain
* stands between the reference current and the tails.
.subckt bias vbn vmid vbp vbpre vbpc vdda vss

* input diode, the nMOS rail
xdn vbn vbn vss vss sg13_lv_nmos w=50u l=0.5u ng=10       ; 100 uA at 2 uA/um, gm/ID 18, so every tail needs only about 0.12 V

* track-and-hold current-source bias
xmq vbp vbn vss vss sg13_lv_nmos w=50u l=0.5u ng=10       ; a copy of the input diode, but its drain sits at vbp (0.76 V at tt) against 0.32 V, so it carries 134 uA at tt
xdq vbp vbp vdda vdda sg13_lv_pmos w=280u l=1u ng=28      ; the followers' current-source diode at the sources' L and density (0.36 uA/um)

* preamplifier half-slice replica
* Its load is the slice's diode and current source, both wired as diodes, so vbpre puts a slice
* output at this level at balance and the diode's share is the width ratio at every corner.
xrt rs vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=8         ; the slice's tail, 80 uA
xrp1 vbpre vmid rs vss sg13_lv_nmos w=8u l=0.5u           ; two pair devices at the ladder midpoint, 40 uA each as at balance
xrp2 vbpre vmid rs vss sg13_lv_nmos w=8u l=0.5u
xrd vbpre vbpre vdda vdda sg13_lv_pmos w=12u l=0.3u ng=2  ; the slice's diode load
xrc vbpre vbpre vdda vdda sg13_lv_pmos w=94u l=0.3u ng=15 ; the slice's current source, 4 um wider, so the slice's source runs 4 % under its share and its diode gets back the 1.5 uA that the neighbours bring in

* first-comparator half-slice replica
* One side of a first comparator in track at balance: half the tail, the closed steering switch,
* one input device at the preamplifier output level (vbpre), and that side's diode and current
* source both wired as diodes, so vbpc gives the comparator's diode its width share at every corner.
xqt qs vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=8         ; half the comparator's tail, 80 uA, the current of one side at balance
xqs qi vdda qs vss sg13_lv_nmos w=4u l=0.13u              ; half the steering switch, closed as in track
xqi vbpc vbpre qi vss sg13_lv_nmos w=16u l=0.3u ng=4      ; one input device at the preamplifier output level, 80 uA as at balance
xqd vbpc vbpc vdda vdda sg13_lv_pmos w=4u l=0.3u          ; the comparator's diode load
xqc vbpc vbpc vdda vdda sg13_lv_pmos w=44u l=0.3u ng=11   ; the comparator's current source

* rail decoupling
xcn vbn vss cap_cmim w=20u l=20u                          ; 0.6 pF holds vbn against the comparators' tail kicks
xcp vdda vbp cap_cmim w=20u l=20u                         ; 0.6 pF, vbp follows vdda
xcr vdda vbpre cap_cmim w=20u l=20u                       ; 0.6 pF against the kick of 78 current sources' Cgd
xcc vdda vbpc cap_cmim w=20u l=20u                        ; 0.6 pF against the kick of 78 comparator loads' Cgd at each latch edge
.ends bias
