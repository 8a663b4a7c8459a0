* Converter testbench surroundings: supplies, reference, clock, input impedance and encoder,
* shared by the sine decks (through converter.inc) and the power deck

.param vcm=0.21 vspan=0.491 rref=2 fclk=4e8

* supplies and references
vdda vdda 0 {vdd}
vss vss 0 0
vbsup bsup 0 {vdd}
ibias bsup ibias 100u
.include reference.inc

* clock through 50 ohm, 50 ps edges, starting high so that the operating point is taken in track
vclk clksrc 0 pulse({vdd} 0 {0.5/fclk} 50p 50p {0.5/fclk - 50p} {1/fclk})
rclk clksrc clk 50

* encoder reset, released after two periods
vrst rst_n 0 pwl(0 0 {2/fclk} 0 {2/fclk + 50p} {vdd})

* input source impedance
rsp srcp vinp 50
rsn srcn vinn 50

* encoder on the converter's thermometer outputs
xenc encclk rst_n therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 code0 code1 code2
+ code3 code4 vdda vss encoder_xspice params: vddd={vdd}

* encoder clock input, estimated
cwenc encclk vss 10f
