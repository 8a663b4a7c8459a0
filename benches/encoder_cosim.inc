* Encoder d_cosim wrapper

* The bridges drive and sense relative to ground, so vss must be held at 0 V.
* vdd is not used inside. The logic levels follow vddd.

.subckt encoder_cosim clk rst_n
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19
+ therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28
+ therm29 therm30
+ code0 code1 code2 code3 code4 vdd vss
+ params: vddd=1.2

* Slice the analog inputs
ainput [clk rst_n
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19
+ therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28
+ therm29 therm30]
+ [clk_d rst_n_d
+ therm0_d therm1_d therm2_d therm3_d therm4_d therm5_d therm6_d therm7_d
+ therm8_d therm9_d therm10_d therm11_d therm12_d therm13_d therm14_d therm15_d
+ therm16_d therm17_d therm18_d therm19_d therm20_d therm21_d therm22_d therm23_d
+ therm24_d therm25_d therm26_d therm27_d therm28_d therm29_d therm30_d] encoder_slicer
.model encoder_slicer adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
+ rise_delay=10p fall_delay=10p

* Run the RTL
* d_cosim maps Verilog ports by position. The module's inputs, in declaration
* order, form the first vector and its outputs the second. Buses are expanded
* MSB first, so the inputs are clk, rst_n, therm[30] down to therm[0] and the
* outputs are code[4] down to code[0].
aencoder [clk_d rst_n_d
+ therm30_d therm29_d therm28_d therm27_d therm26_d therm25_d therm24_d therm23_d
+ therm22_d therm21_d therm20_d therm19_d therm18_d therm17_d therm16_d therm15_d
+ therm14_d therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d
+ therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d]
+ [code4_d code3_d code2_d code1_d code0_d] encoder_rtl

* The image is built by "bash scripts/encoder_check.sh cosim" and $ROOT is
* replaced by the signoff tool. For a hand run, write the repository path into
* a copy (sed "s|\$ROOT|$PWD|g" benches/encoder_cosim.inc). A missing image
* only gives a warning in ngspice and leaves every code bit at 0. The delay is
* set because its 1 ns default is a large part of the 2.5 ns clock period.
.model encoder_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/encoder/encoder"] delay=10p

* Drive the code outputs
aoutput [code0_d code1_d code2_d code3_d code4_d]
+ [code0 code1 code2 code3 code4] encoder_driver
.model encoder_driver dac_bridge out_low=0 out_high={vddd}
+ out_undef={0.5*vddd} input_load=1f t_rise=20p t_fall=20p

.ends encoder_cosim
