wake bench
* ----------------------------------------------------------------------------
* wake.sp    Wake-up from passive mode and VDD18 load step
* ----------------------------------------------------------------------------

.include ../netlist/maaduct.spice
.include ../netlist/tuning_logic_cosim.spice
.include inductive_link.spice

* ----------------------------------------------------------------------------
* Timing in carrier cycles
* ----------------------------------------------------------------------------

.param period     = {1 / 13.56e6}
.param vset       = {vdd}
.param amplitude0 = {2.5 * vdd / 3.3}
.param tpd        = {10 * period}
.param tfreeze    = {310 * period}
.param tstep      = {250 * period}
.param tstop      = {327 * period}

.include macro_fixture.spice

* Transmitter held from tfreeze
Vfreeze FREEZE 0 pwl(0 0 {tfreeze} 0 {tfreeze + 1n} 1)

* VDD18 external load, 0.05 mA at 1.8 V in a resistor, and one pulse of 0.45 mA
* more with 5 ns edges. A resistor and not a current source carries the base
* load, because a source would pull the unpowered rail below VSS. The pulse
* comes in tracking, after the worst-case acquisition, and ends 40 cycles
* before the wake window, so the run stops when that window closes.
Rext   VDD18 0 36k
Istep  VDD18 0 pwl(0 0 {tstep} 0 {tstep + 5n} 450u {tstep + 1.5u} 450u
+ {tstep + 1.5u + 5n} 0)

* Tuning logic
Xtuning CLK RST_N EARLY1 LATE1 EARLY2 LATE2 FC1_1 FC1_2 FC1_3 FC1_4 FC1_5
+ FC1_6 FC1_7 FC1_8 FC1_9 FC1_10 FC1_11 FC1_12 FC1_13 FC1_14 FC1_15 FC1_16
+ FC1_17 FC1_18 FC1_19 FC1_20 FC1_21 FC1_22 FC1_23 RC1_1 RC1_2 RC1_3 RC1_4
+ RC1_5 RC1_6 RC1_7 FC2_1 FC2_2 FC2_3 FC2_4 FC2_5 FC2_6 FC2_7 FC2_8 FC2_9
+ FC2_10 FC2_11 FC2_12 FC2_13 FC2_14 FC2_15 FC2_16 FC2_17 FC2_18 FC2_19 FC2_20
+ FC2_21 FC2_22 FC2_23 RC2_1 RC2_2 RC2_3 RC2_4 RC2_5 RC2_6 RC2_7 TRACK1 WIDEN1
+ TRACK2 WIDEN2 tuning_logic

* Steps of 1 ns let the gate and arming latches of drive_logic flip across a
* single step and skip cycles, so the ceiling is 0.4 ns.
.tran 0.1n {tstop} 0 0.4n uic

.control
* ngspice cuts trtol to 1 when A devices are present, which takes four times
* the time points of trtol 7 here. 3 is kept, with the 0.4 ns ceiling on the
* step that the latches need (see the .tran line).
set xtrtol=3
run
set wr_singlescale
set wr_vecnames
option numdgt=10
rusage everything
wrdata waves.txt v(AC1) v(AC2) i(Vpin1) i(Vpin2) v(VDC) v(VDD18) v(xrect.G1) v(xrect.G2) v(RST_N) v(EN_HV) i(Vsense1) i(Vsense2)
.endc
