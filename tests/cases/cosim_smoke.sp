Encoder d_cosim smoke test

.include $ROOT/benches/encoder_cosim.inc

* Supplies and clock
vvdd vdd 0 dc 1.2
vvss vss 0 dc 0
vclk clk 0 pulse(0 1.2 1.25n 20p 20p 1.23n 2.5n)
vrst rst_n 0 pwl(0 0 2.5n 0 2.52n 1.2)

* Thermometer patterns, one per cycle from 2.5 ns
* 0: four ones (0x0000000f)
* 1: all ones (0x7fffffff)
* 2: three ones and a stray one at bit 4 (0x00000017)
* 3: fifteen ones (0x00007fff)
* 4: sixteen ones (0x0000ffff)
* 5: all zeros (0x00000000)
vtherm0 therm0 0 pwl(0 0 2500p 0 2520p 1.2 15000p 1.2 15020p 0)
vtherm1 therm1 0 pwl(0 0 2500p 0 2520p 1.2 15000p 1.2 15020p 0)
vtherm2 therm2 0 pwl(0 0 2500p 0 2520p 1.2 15000p 1.2 15020p 0)
vtherm3 therm3 0 pwl(0 0 2500p 0 2520p 1.2 7500p 1.2 7520p 0 10000p 0 10020p 1.2 15000p 1.2 15020p 0)
vtherm4 therm4 0 pwl(0 0 5000p 0 5020p 1.2 15000p 1.2 15020p 0)
vtherm5 therm5 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0 10000p 0 10020p 1.2 15000p 1.2 15020p 0)
vtherm6 therm6 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0 10000p 0 10020p 1.2 15000p 1.2 15020p 0)
vtherm7 therm7 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0 10000p 0 10020p 1.2 15000p 1.2 15020p 0)
vtherm8 therm8 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0 10000p 0 10020p 1.2 15000p 1.2 15020p 0)
vtherm9 therm9 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0 10000p 0 10020p 1.2 15000p 1.2 15020p 0)
vtherm10 therm10 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0 10000p 0 10020p 1.2 15000p 1.2 15020p 0)
vtherm11 therm11 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0 10000p 0 10020p 1.2 15000p 1.2 15020p 0)
vtherm12 therm12 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0 10000p 0 10020p 1.2 15000p 1.2 15020p 0)
vtherm13 therm13 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0 10000p 0 10020p 1.2 15000p 1.2 15020p 0)
vtherm14 therm14 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0 10000p 0 10020p 1.2 15000p 1.2 15020p 0)
vtherm15 therm15 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0 12500p 0 12520p 1.2 15000p 1.2 15020p 0)
vtherm16 therm16 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0)
vtherm17 therm17 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0)
vtherm18 therm18 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0)
vtherm19 therm19 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0)
vtherm20 therm20 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0)
vtherm21 therm21 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0)
vtherm22 therm22 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0)
vtherm23 therm23 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0)
vtherm24 therm24 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0)
vtherm25 therm25 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0)
vtherm26 therm26 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0)
vtherm27 therm27 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0)
vtherm28 therm28 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0)
vtherm29 therm29 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0)
vtherm30 therm30 0 pwl(0 0 5000p 0 5020p 1.2 7500p 1.2 7520p 0)

xencoder clk rst_n
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ code0 code1 code2 code3 code4 vdd vss encoder_cosim vddd=1.2

* Weigh the code bits into one voltage
bcode code 0 v=u(v(code0)-0.6) + 2*u(v(code1)-0.6) + 4*u(v(code2)-0.6)
+ + 8*u(v(code3)-0.6) + 16*u(v(code4)-0.6)

.control
set num_threads=1
tran 5p 22n
* Sample each code in the middle of the cycle two edges after capture
meas tran code_0 find v(code) at=7.25n
meas tran code_1 find v(code) at=9.75n
meas tran code_2 find v(code) at=12.25n
meas tran code_3 find v(code) at=14.75n
meas tran code_4 find v(code) at=17.25n
meas tran code_5 find v(code) at=19.75n
.endc

.end
