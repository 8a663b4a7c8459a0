* Tokavel overdrive recovery of the mid-scale slice
.include converter.inc

* plus full scale and 12.5 mV below mid-scale in turn, then the mirror case
vd vd 0 pwl(
+ 0 0.4 {5/fclk} 0.4 {5/fclk + 100p} -0.0125 {6/fclk} -0.0125 {6/fclk + 100p} 0.4
+ {7/fclk} 0.4 {7/fclk + 100p} -0.0125 {8/fclk} -0.0125 {8/fclk + 100p} 0.4 {9/fclk} 0.4
+ {9/fclk + 100p} -0.0125 {10/fclk} -0.0125 {10/fclk + 100p} 0.4 {11/fclk} 0.4
+ {11/fclk + 100p} -0.0125 {12/fclk} -0.0125 {12/fclk + 100p} 0.4 {13/fclk} 0.4
+ {13/fclk + 100p} -0.0125 {14/fclk} -0.0125 {14/fclk + 100p} 0.4 {15/fclk} 0.4
+ {15/fclk + 100p} -0.0125 {16/fclk} -0.0125 {16/fclk + 100p} 0.4 {17/fclk} 0.4
+ {17/fclk + 100p} -0.0125 {18/fclk} -0.0125 {18/fclk + 100p} 0.4 {19/fclk} 0.4
+ {19/fclk + 100p} -0.0125 {20/fclk} -0.0125 {20/fclk + 100p} -0.4 {21/fclk} -0.4
+ {21/fclk + 100p} 0.0125 {22/fclk} 0.0125 {22/fclk + 100p} -0.4 {23/fclk} -0.4
+ {23/fclk + 100p} 0.0125 {24/fclk} 0.0125 {24/fclk + 100p} -0.4 {25/fclk} -0.4
+ {25/fclk + 100p} 0.0125 {26/fclk} 0.0125 {26/fclk + 100p} -0.4 {27/fclk} -0.4
+ {27/fclk + 100p} 0.0125 {28/fclk} 0.0125 {28/fclk + 100p} -0.4 {29/fclk} -0.4
+ {29/fclk + 100p} 0.0125 {30/fclk} 0.0125 {30/fclk + 100p} -0.4 {31/fclk} -0.4
+ {31/fclk + 100p} 0.0125 {32/fclk} 0.0125 {32/fclk + 100p} -0.4 {33/fclk} -0.4
+ {33/fclk + 100p} 0.0125 {34/fclk} 0.0125 {34/fclk + 100p} -0.4 {35/fclk} -0.4
+ {35/fclk + 100p} 0.0125 {36/fclk} 0.0125 {36/fclk + 100p} -0.4)
vcm cm 0 {vcm}
ep srcp cm vd 0 0.5
en srcn cm vd 0 -0.5
.tran 10p {40/fclk}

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
