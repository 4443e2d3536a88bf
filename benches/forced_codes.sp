forced codes bench
* ----------------------------------------------------------------------------
* forced_codes.sp    Efficiency with both codes held at given values
* ----------------------------------------------------------------------------

.include ../netlist/maaduct.spice
.include inductive_link.spice

* ----------------------------------------------------------------------------
* Timing in carrier cycles
* ----------------------------------------------------------------------------

.param period     = {1 / 13.56e6}
.param vset       = {vdd}
.param amplitude0 = {2.5 * vdd / 3.3}
.param tpd        = {10 * period}
.param tfreeze    = {70 * period}
.param tstop      = {172 * period}
.param rcode      = 1
.param fcode      = 12

.include macro_fixture.spice

* Transmitter held from tfreeze
Vfreeze FREEZE 0 pwl(0 0 {tfreeze} 0 {tfreeze + 1n} 1)

* VDD18 external load, 0.05 mA at 1.8 V. A resistor and not a current
* source, which would pull the unpowered rail below VSS at power-up.
Rext   VDD18 0 36k

* ----------------------------------------------------------------------------
* Code lines in place of the tuning logic
* ----------------------------------------------------------------------------

* A thermometer line is high when the code is above its step. It follows
* VDD18 through 1 kohm, so it is low while the rail is down.
.subckt code_line LINE HIGH step=1 code=1
Rup    LINE HIGH {code > step ? 1k : 1g}
Rdown  LINE 0    {code > step ? 1g : 1k}
.ends code_line

Xfc1_1  FC1_1  VDD18 code_line step=1  code={fcode}
Xfc1_2  FC1_2  VDD18 code_line step=2  code={fcode}
Xfc1_3  FC1_3  VDD18 code_line step=3  code={fcode}
Xfc1_4  FC1_4  VDD18 code_line step=4  code={fcode}
Xfc1_5  FC1_5  VDD18 code_line step=5  code={fcode}
Xfc1_6  FC1_6  VDD18 code_line step=6  code={fcode}
Xfc1_7  FC1_7  VDD18 code_line step=7  code={fcode}
Xfc1_8  FC1_8  VDD18 code_line step=8  code={fcode}
Xfc1_9  FC1_9  VDD18 code_line step=9  code={fcode}
Xfc1_10 FC1_10 VDD18 code_line step=10 code={fcode}
Xfc1_11 FC1_11 VDD18 code_line step=11 code={fcode}
Xfc1_12 FC1_12 VDD18 code_line step=12 code={fcode}
Xfc1_13 FC1_13 VDD18 code_line step=13 code={fcode}
Xfc1_14 FC1_14 VDD18 code_line step=14 code={fcode}
Xfc1_15 FC1_15 VDD18 code_line step=15 code={fcode}
Xfc1_16 FC1_16 VDD18 code_line step=16 code={fcode}
Xfc1_17 FC1_17 VDD18 code_line step=17 code={fcode}
Xfc1_18 FC1_18 VDD18 code_line step=18 code={fcode}
Xfc1_19 FC1_19 VDD18 code_line step=19 code={fcode}
Xfc1_20 FC1_20 VDD18 code_line step=20 code={fcode}
Xfc1_21 FC1_21 VDD18 code_line step=21 code={fcode}
Xfc1_22 FC1_22 VDD18 code_line step=22 code={fcode}
Xfc1_23 FC1_23 VDD18 code_line step=23 code={fcode}
Xrc1_1  RC1_1  VDD18 code_line step=1  code={rcode}
Xrc1_2  RC1_2  VDD18 code_line step=2  code={rcode}
Xrc1_3  RC1_3  VDD18 code_line step=3  code={rcode}
Xrc1_4  RC1_4  VDD18 code_line step=4  code={rcode}
Xrc1_5  RC1_5  VDD18 code_line step=5  code={rcode}
Xrc1_6  RC1_6  VDD18 code_line step=6  code={rcode}
Xrc1_7  RC1_7  VDD18 code_line step=7  code={rcode}
Xfc2_1  FC2_1  VDD18 code_line step=1  code={fcode}
Xfc2_2  FC2_2  VDD18 code_line step=2  code={fcode}
Xfc2_3  FC2_3  VDD18 code_line step=3  code={fcode}
Xfc2_4  FC2_4  VDD18 code_line step=4  code={fcode}
Xfc2_5  FC2_5  VDD18 code_line step=5  code={fcode}
Xfc2_6  FC2_6  VDD18 code_line step=6  code={fcode}
Xfc2_7  FC2_7  VDD18 code_line step=7  code={fcode}
Xfc2_8  FC2_8  VDD18 code_line step=8  code={fcode}
Xfc2_9  FC2_9  VDD18 code_line step=9  code={fcode}
Xfc2_10 FC2_10 VDD18 code_line step=10 code={fcode}
Xfc2_11 FC2_11 VDD18 code_line step=11 code={fcode}
Xfc2_12 FC2_12 VDD18 code_line step=12 code={fcode}
Xfc2_13 FC2_13 VDD18 code_line step=13 code={fcode}
Xfc2_14 FC2_14 VDD18 code_line step=14 code={fcode}
Xfc2_15 FC2_15 VDD18 code_line step=15 code={fcode}
Xfc2_16 FC2_16 VDD18 code_line step=16 code={fcode}
Xfc2_17 FC2_17 VDD18 code_line step=17 code={fcode}
Xfc2_18 FC2_18 VDD18 code_line step=18 code={fcode}
Xfc2_19 FC2_19 VDD18 code_line step=19 code={fcode}
Xfc2_20 FC2_20 VDD18 code_line step=20 code={fcode}
Xfc2_21 FC2_21 VDD18 code_line step=21 code={fcode}
Xfc2_22 FC2_22 VDD18 code_line step=22 code={fcode}
Xfc2_23 FC2_23 VDD18 code_line step=23 code={fcode}
Xrc2_1  RC2_1  VDD18 code_line step=1  code={rcode}
Xrc2_2  RC2_2  VDD18 code_line step=2  code={rcode}
Xrc2_3  RC2_3  VDD18 code_line step=3  code={rcode}
Xrc2_4  RC2_4  VDD18 code_line step=4  code={rcode}
Xrc2_5  RC2_5  VDD18 code_line step=5  code={rcode}
Xrc2_6  RC2_6  VDD18 code_line step=6  code={rcode}
Xrc2_7  RC2_7  VDD18 code_line step=7  code={rcode}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Steps of 1 ns let the gate and arming latches of drive_logic flip across a
* single step and skip cycles, so the ceiling is 0.4 ns, with the same
* truncation tolerance as the testbenches that cosimulate the logic.
.options trtol=3
.tran 0.1n {tstop} 0 0.4n uic

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata waves.txt v(AC1) v(AC2) i(Vpin1) i(Vpin2) i(l.xlink.lcoil) v(VDC) i(v.xlink.vload) i(Vsupply) v(xrect.G1) v(xrect.G2)
.endc
