power-up bench
* ----------------------------------------------------------------------------
* powerup.sp    First power-up from nothing, PD low or high
* ----------------------------------------------------------------------------

.include ../netlist/maaduct.spice
.include ../netlist/tuning_logic_cosim.spice
.include inductive_link.spice

* ----------------------------------------------------------------------------
* Timing in carrier cycles
* ----------------------------------------------------------------------------

* pd_cycles is the carrier cycle at which PD falls, 0 for PD low throughout
.param period    = {1 / 13.56e6}
.param pd_cycles = 0
.param tpd       = {pd_cycles * period}
.param tstop     = {(pd_cycles + 200) * period}

* ----------------------------------------------------------------------------
* Link and macro
* ----------------------------------------------------------------------------

* The transmitter starts from zero amplitude and its loop brings VDC up to the
* corner's supply. Nothing in the circuit holds charge at the start.
Xlink  LINK1 LINK2 VDC 0 0 inductive_link vset={vdd} amplitude0=0 current0=0
Vpin1  LINK1 AC1 0
Vpin2  LINK2 AC2 0
Vsupply VDC VDC_CONTROL 0
Vsense1 AC1 SENSE1 0
Vsense2 AC2 SENSE2 0

Xrect  AC1 AC2 VDC VDD18 0 GATE1 GATE2 0 EN_HV maaduct_rectifier
Xctl   AC1 AC2 SENSE1 SENSE2 VDC_CONTROL VDD18 0 PD TRIM2 0 0 GATE1 GATE2 EN_HV
+ CLK RST_N EARLY1 LATE1 EARLY2 LATE2 FC1_1 FC1_2 FC1_3 FC1_4 FC1_5 FC1_6 FC1_7
+ FC1_8 FC1_9 FC1_10 FC1_11 FC1_12 FC1_13 FC1_14 FC1_15 FC1_16 FC1_17 FC1_18
+ FC1_19 FC1_20 FC1_21 FC1_22 FC1_23 RC1_1 RC1_2 RC1_3 RC1_4 RC1_5 RC1_6 RC1_7
+ FC2_1 FC2_2 FC2_3 FC2_4 FC2_5 FC2_6 FC2_7 FC2_8 FC2_9 FC2_10 FC2_11 FC2_12
+ FC2_13 FC2_14 FC2_15 FC2_16 FC2_17 FC2_18 FC2_19 FC2_20 FC2_21 FC2_22 FC2_23
+ RC2_1 RC2_2 RC2_3 RC2_4 RC2_5 RC2_6 RC2_7 maaduct_control
Xtuning CLK RST_N EARLY1 LATE1 EARLY2 LATE2 FC1_1 FC1_2 FC1_3 FC1_4 FC1_5
+ FC1_6 FC1_7 FC1_8 FC1_9 FC1_10 FC1_11 FC1_12 FC1_13 FC1_14 FC1_15 FC1_16
+ FC1_17 FC1_18 FC1_19 FC1_20 FC1_21 FC1_22 FC1_23 RC1_1 RC1_2 RC1_3 RC1_4
+ RC1_5 RC1_6 RC1_7 FC2_1 FC2_2 FC2_3 FC2_4 FC2_5 FC2_6 FC2_7 FC2_8 FC2_9
+ FC2_10 FC2_11 FC2_12 FC2_13 FC2_14 FC2_15 FC2_16 FC2_17 FC2_18 FC2_19 FC2_20
+ FC2_21 FC2_22 FC2_23 RC2_1 RC2_2 RC2_3 RC2_4 RC2_5 RC2_6 RC2_7 TRACK1 WIDEN1
+ TRACK2 WIDEN2 tuning_logic

* ----------------------------------------------------------------------------
* Pins and load
* ----------------------------------------------------------------------------

* PD follows VDC until it falls, through the pin resistance
Bpd    0 PD_HIGH I = 1m * v(VDC) * (time < tpd ? 1 : 0)
Rpdh   PD_HIGH 0 1k
Rpd    PD_HIGH PD 1k
Rtrim2 TRIM2 VDC 1k
* VDD18 external load
Rext   VDD18 0 36k

* Time since RST_N was released, 1 V per us. The run stops 43 cycles after
* the release, which covers the 10 settling and 30 window cycles that the
* measurement takes, so tstop is only a bound.
Brun   0 RUN_TIME I = (v(RST_N) > 0.9) ? 1u : 0
Crun   RUN_TIME 0 1p

.tran 0.1n {tstop} 0 0.4n uic

.control
* The 0.4 ns ceiling and xtrtol 3 are those of the other whole-macro benches.
set xtrtol=3
stop when v(RUN_TIME) > 3.17
run
set wr_singlescale
set wr_vecnames
option numdgt=10
rusage everything
wrdata waves.txt v(AC1) v(AC2) v(VDC) v(VDD18) v(xrect.G1) v(xrect.G2) v(RST_N) v(EN_HV) i(Vsupply) v(PD)
.endc
