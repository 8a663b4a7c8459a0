* Tokavel overdrive recovery of the mid-scale slice
.include converter.inc

* plus full scale and 12.5 mV below mid-scale in turn, then the mirror case; the input moves
* 0.35 ns after each rising clock edge, after the last sample is held at every corner and before
* the track-and-holds track again
.param tsw=0.35n
vd vd 0 pwl(
+ 0 0.4 {5/fclk + tsw} 0.4 {5/fclk + tsw + 100p} -0.0125 {6/fclk + tsw} -0.0125 {6/fclk + tsw + 100p} 0.4
+ {7/fclk + tsw} 0.4 {7/fclk + tsw + 100p} -0.0125 {8/fclk + tsw} -0.0125 {8/fclk + tsw + 100p} 0.4 {9/fclk + tsw} 0.4
+ {9/fclk + tsw + 100p} -0.0125 {10/fclk + tsw} -0.0125 {10/fclk + tsw + 100p} 0.4 {11/fclk + tsw} 0.4
+ {11/fclk + tsw + 100p} -0.0125 {12/fclk + tsw} -0.0125 {12/fclk + tsw + 100p} 0.4 {13/fclk + tsw} 0.4
+ {13/fclk + tsw + 100p} -0.0125 {14/fclk + tsw} -0.0125 {14/fclk + tsw + 100p} 0.4 {15/fclk + tsw} 0.4
+ {15/fclk + tsw + 100p} -0.0125 {16/fclk + tsw} -0.0125 {16/fclk + tsw + 100p} 0.4 {17/fclk + tsw} 0.4
+ {17/fclk + tsw + 100p} -0.0125 {18/fclk + tsw} -0.0125 {18/fclk + tsw + 100p} 0.4 {19/fclk + tsw} 0.4
+ {19/fclk + tsw + 100p} -0.0125 {20/fclk + tsw} -0.0125 {20/fclk + tsw + 100p} -0.4 {21/fclk + tsw} -0.4
+ {21/fclk + tsw + 100p} 0.0125 {22/fclk + tsw} 0.0125 {22/fclk + tsw + 100p} -0.4 {23/fclk + tsw} -0.4
+ {23/fclk + tsw + 100p} 0.0125 {24/fclk + tsw} 0.0125 {24/fclk + tsw + 100p} -0.4 {25/fclk + tsw} -0.4
+ {25/fclk + tsw + 100p} 0.0125 {26/fclk + tsw} 0.0125 {26/fclk + tsw + 100p} -0.4 {27/fclk + tsw} -0.4
+ {27/fclk + tsw + 100p} 0.0125 {28/fclk + tsw} 0.0125 {28/fclk + tsw + 100p} -0.4 {29/fclk + tsw} -0.4
+ {29/fclk + tsw + 100p} 0.0125 {30/fclk + tsw} 0.0125 {30/fclk + tsw + 100p} -0.4 {31/fclk + tsw} -0.4
+ {31/fclk + tsw + 100p} 0.0125 {32/fclk + tsw} 0.0125 {32/fclk + tsw + 100p} -0.4 {33/fclk + tsw} -0.4
+ {33/fclk + tsw + 100p} 0.0125 {34/fclk + tsw} 0.0125 {34/fclk + tsw + 100p} -0.4 {35/fclk + tsw} -0.4
+ {35/fclk + tsw + 100p} 0.0125 {36/fclk + tsw} 0.0125 {36/fclk + tsw + 100p} -0.4)
vcm cm 0 {vcm}
ep srcp cm vd 0 0.5
en srcn cm vd 0 -0.5
* 20 ps largest step, as in the sine decks; 10 ps gave the same decisions and skew within 0.3 ps
* at tt and took a third more time
.tran 20p {40/fclk}

.control
set num_threads=1
save v(vd) v(xdut.trk) v(xdut.c1ltch) v(encclk) v(therm15) v(vdda)
run
let vd = v(vd)
let trk = v(xdut.trk)
let c1ltch = v(xdut.c1ltch)
let encclk = v(encclk)
let t15 = v(therm15)
let vdda = v(vdda)
set wr_singlescale
set wr_vecnames
wrdata overdrive.txt vd trk c1ltch encclk t15 vdda
echo overdrive: record written
.endc
.end
