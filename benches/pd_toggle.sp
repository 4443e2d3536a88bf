pd toggle bench
* ----------------------------------------------------------------------------
* pd_toggle.sp    Power-down pulse during acquisition and wake again
* ----------------------------------------------------------------------------

.include ../netlist/maaduct.spice
.include ../netlist/tuning_logic_cosim.spice
.include inductive_link.spice

* ----------------------------------------------------------------------------
* Timing in carrier cycles
* ----------------------------------------------------------------------------

* PD falls at cycle 10, rises again at toggle_cycle and stays high for
* high_cycles. 40 cycles (2.9 us) is ten times what power_control needs to
* take EN_HV and RST_N back and empty VDD18 (under 0.3 us at tt), so the
* second wake starts from a real power-down. tstop is only a bound, because
* the run stops after its window.
.param period       = {1 / 13.56e6}
.param vset         = {vdd}
.param amplitude0   = {2.5 * vdd / 3.3}
.param tpd          = {10 * period}
.param toggle_cycle = 100
.param high_cycles  = 40
.param ttoggle      = {toggle_cycle * period}
.param twake        = {(toggle_cycle + high_cycles) * period}
.param tstop        = {(toggle_cycle + high_cycles + 240) * period}

.include macro_fixture.spice

* ----------------------------------------------------------------------------
* Power-down pulse
* ----------------------------------------------------------------------------

* The fixture's PD source is at 0 V from tpd on. A current of vset / 1 kohm
* into PD, across the fixture's 1 kohm pin resistor, is vset behind 1 kohm.
Ipd    0 PD pwl(0 0 {ttoggle} 0 {ttoggle + 5n} {vset / 1k} {twake} {vset / 1k}
+ {twake + 5n} 0)

* ----------------------------------------------------------------------------
* Transmitter and window
* ----------------------------------------------------------------------------

* Transmitter held once acquisition ends after the second wake. A current
* source into a resistor, because a voltage-type B source that reads the logic
* bridges stalled the KLU solver at ff_hot.
Bfreeze 0 FREEZE I = (time > twake) ? 1m * max(v(TRACK1), v(TRACK2)) : 0
Rfreeze FREEZE 0 1k

* Time since the freeze, 1 V per us. The run stops at 2.5 us (34 cycles),
* which holds the cycle after the freeze and a window of 30 cycles.
Bwindow 0 WINDOW_TIME I = (v(FREEZE) > 0.5) ? 1u : 0
Cwindow WINDOW_TIME 0 1p

* VDD18 external load, 0.05 mA at 1.8 V. A resistor and not a current
* source, which would pull the unpowered rail below VSS.
Rext   VDD18 0 36k

* Tuning logic
Xtuning CLK RST_N EARLY1 LATE1 EARLY2 LATE2 FC1_1 FC1_2 FC1_3 FC1_4 FC1_5
+ FC1_6 FC1_7 FC1_8 FC1_9 FC1_10 FC1_11 FC1_12 FC1_13 FC1_14 FC1_15 FC1_16
+ FC1_17 FC1_18 FC1_19 FC1_20 FC1_21 FC1_22 FC1_23 RC1_1 RC1_2 RC1_3 RC1_4
+ RC1_5 RC1_6 RC1_7 FC2_1 FC2_2 FC2_3 FC2_4 FC2_5 FC2_6 FC2_7 FC2_8 FC2_9
+ FC2_10 FC2_11 FC2_12 FC2_13 FC2_14 FC2_15 FC2_16 FC2_17 FC2_18 FC2_19 FC2_20
+ FC2_21 FC2_22 FC2_23 RC2_1 RC2_2 RC2_3 RC2_4 RC2_5 RC2_6 RC2_7 TRACK1 WIDEN1
+ TRACK2 WIDEN2 tuning_logic

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Steps of 1 ns let the gate and arming latches of drive_logic flip across a
* single step and skip cycles, so the ceiling is 0.4 ns.
.tran 0.1n {tstop} 0 0.4n uic

.control
* ngspice cuts trtol to 1 when A devices are present, which takes four times
* the time points of trtol 7 here. 3 is kept, with the 0.4 ns ceiling on the
* step that the latches need (see the .tran line).
set xtrtol=3
stop when v(WINDOW_TIME) > 2.5
run
let fall_code1 = 1 + (v(FC1_1) + v(FC1_2) + v(FC1_3) + v(FC1_4) + v(FC1_5) + v(FC1_6) + v(FC1_7) + v(FC1_8) + v(FC1_9) + v(FC1_10) + v(FC1_11) + v(FC1_12) + v(FC1_13) + v(FC1_14) + v(FC1_15) + v(FC1_16) + v(FC1_17) + v(FC1_18) + v(FC1_19) + v(FC1_20) + v(FC1_21) + v(FC1_22) + v(FC1_23)) / 1.8
let rise_code1 = 1 + (v(RC1_1) + v(RC1_2) + v(RC1_3) + v(RC1_4) + v(RC1_5) + v(RC1_6) + v(RC1_7)) / 1.8
let fall_code2 = 1 + (v(FC2_1) + v(FC2_2) + v(FC2_3) + v(FC2_4) + v(FC2_5) + v(FC2_6) + v(FC2_7) + v(FC2_8) + v(FC2_9) + v(FC2_10) + v(FC2_11) + v(FC2_12) + v(FC2_13) + v(FC2_14) + v(FC2_15) + v(FC2_16) + v(FC2_17) + v(FC2_18) + v(FC2_19) + v(FC2_20) + v(FC2_21) + v(FC2_22) + v(FC2_23)) / 1.8
let rise_code2 = 1 + (v(RC2_1) + v(RC2_2) + v(RC2_3) + v(RC2_4) + v(RC2_5) + v(RC2_6) + v(RC2_7)) / 1.8
set wr_singlescale
set wr_vecnames
option numdgt=10
rusage everything
wrdata waves.txt v(AC1) v(AC2) v(VDC) v(VDD18) v(xrect.G1) v(xrect.G2) v(RST_N) v(EN_HV) v(PD) fall_code1 rise_code1 fall_code2 rise_code2 v(TRACK1) v(TRACK2) v(EARLY1) v(LATE1) v(EARLY2) v(LATE2)
.endc
