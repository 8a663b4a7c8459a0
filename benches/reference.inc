* Ladder reference centred on the held common mode
* A replica follower at the input common mode gives the level of thp and thn at this corner,
* and VRT and VRB sit half the span above and below it, as a user's reference must.
* The replica has its own supply, so its current is not counted as the converter's.

* replica follower in track
vrefsup refsup 0 {vdd}
vrefcm refcm 0 {vcm}
rrefin refcm refin 50
irefb refbp 0 100u
xrefd refbp refbp refsup refsup sg13_lv_pmos w=280u l=1u ng=28
xrefth refin refmid refsup 0 refbp refsup 0 th

* top and bottom, through the reference's own output resistance
ert rtmid 0 refmid 0 1
vrt rtsrc rtmid {vspan/2}
rrt rtsrc vrt {rref}
erb rbmid 0 refmid 0 1
vrb rbsrc rbmid {-vspan/2}
rrb rbsrc vrb {rref}
