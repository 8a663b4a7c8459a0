* Converter testbench body, shared by the sine decks
.include ../ip/bias.sp
.include ../ip/th.sp
.include ../ip/ladder.sp
.include ../ip/preamp.sp
.include ../ip/preamp_array.sp
.include ../ip/comp1.sp
.include ../ip/comp1_array.sp
.include ../ip/comp2.sp
.include ../ip/comp2_array.sp
.include ../ip/clkgen.sp
.include ../ip/tokavel.sp
.include encoder_xspice.inc

.include converter_env.inc

* converter
xdut vinp vinn vrt vrb clk ibias therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20
+ therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 encclk vdda
+ vss tokavel
