timing bench
* ----------------------------------------------------------------------------
* timing.sp    Simulation time of the whole macro per carrier cycle
* ----------------------------------------------------------------------------

.include ../netlist/maaduct.spice
.include ../netlist/tuning_logic_cosim.spice
.include inductive_link.spice

.param period     = {1 / 13.56e6}
.param vset       = 3.3
.param amplitude0 = 2.5
.param tpd        = {1 * period}
.param tfreeze    = 1
.param tstop      = {54 * period}

.include macro_fixture.spice

* Transmitter held from tfreeze
Vfreeze FREEZE 0 pwl(0 0 {tfreeze} 0 {tfreeze + 1n} 1)

* VDD18 external load
Rext   VDD18 0 36k

* Tuning logic
Xtuning CLK RST_N EARLY1 LATE1 EARLY2 LATE2 FC1_1 FC1_2 FC1_3 FC1_4 FC1_5
+ FC1_6 FC1_7 FC1_8 FC1_9 FC1_10 FC1_11 FC1_12 FC1_13 FC1_14 FC1_15 FC1_16
+ FC1_17 FC1_18 FC1_19 FC1_20 FC1_21 FC1_22 FC1_23 RC1_1 RC1_2 RC1_3 RC1_4
+ RC1_5 RC1_6 RC1_7 FC2_1 FC2_2 FC2_3 FC2_4 FC2_5 FC2_6 FC2_7 FC2_8 FC2_9
+ FC2_10 FC2_11 FC2_12 FC2_13 FC2_14 FC2_15 FC2_16 FC2_17 FC2_18 FC2_19 FC2_20
+ FC2_21 FC2_22 FC2_23 RC2_1 RC2_2 RC2_3 RC2_4 RC2_5 RC2_6 RC2_7 TRACK1 WIDEN1
+ TRACK2 WIDEN2 tuning_logic

.tran 0.1n {tstop} 0 0.4n uic



.control
* ngspice cuts trtol to 1 when A devices are present, which takes four times
* the time points of trtol 7 here. 3 is kept, with the 0.4 ns ceiling on the
* step that the latches need (see the .tran line).
* Cycles 33 to 53 after PD falls are timed, because RST_N is released near
* cycle 28 and quiet cycles cost less than half as much as active ones.
set xtrtol=3
let tfirst = 34 / 13.56e6
stop when time > $&tfirst
run
rusage everything
delete all
resume
rusage everything
.endc
