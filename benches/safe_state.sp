safe state bench
* ----------------------------------------------------------------------------
* safe_state.sp    Drive pulses with the codes held at the safe state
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

.include macro_fixture.spice

* Transmitter held from tfreeze
Vfreeze FREEZE 0 pwl(0 0 {tfreeze} 0 {tfreeze + 1n} 1)

* VDD18 external load, 0.05 mA at 1.8 V. A resistor and not a current
* source, which would pull the unpowered rail below VSS at power-up.
Rext   VDD18 0 36k

* Codes tied low in place of the tuning logic
Rhold_fc1_1 FC1_1 0 1k
Rhold_fc1_2 FC1_2 0 1k
Rhold_fc1_3 FC1_3 0 1k
Rhold_fc1_4 FC1_4 0 1k
Rhold_fc1_5 FC1_5 0 1k
Rhold_fc1_6 FC1_6 0 1k
Rhold_fc1_7 FC1_7 0 1k
Rhold_fc1_8 FC1_8 0 1k
Rhold_fc1_9 FC1_9 0 1k
Rhold_fc1_10 FC1_10 0 1k
Rhold_fc1_11 FC1_11 0 1k
Rhold_fc1_12 FC1_12 0 1k
Rhold_fc1_13 FC1_13 0 1k
Rhold_fc1_14 FC1_14 0 1k
Rhold_fc1_15 FC1_15 0 1k
Rhold_fc1_16 FC1_16 0 1k
Rhold_fc1_17 FC1_17 0 1k
Rhold_fc1_18 FC1_18 0 1k
Rhold_fc1_19 FC1_19 0 1k
Rhold_fc1_20 FC1_20 0 1k
Rhold_fc1_21 FC1_21 0 1k
Rhold_fc1_22 FC1_22 0 1k
Rhold_fc1_23 FC1_23 0 1k
Rhold_rc1_1 RC1_1 0 1k
Rhold_rc1_2 RC1_2 0 1k
Rhold_rc1_3 RC1_3 0 1k
Rhold_rc1_4 RC1_4 0 1k
Rhold_rc1_5 RC1_5 0 1k
Rhold_rc1_6 RC1_6 0 1k
Rhold_rc1_7 RC1_7 0 1k
Rhold_fc2_1 FC2_1 0 1k
Rhold_fc2_2 FC2_2 0 1k
Rhold_fc2_3 FC2_3 0 1k
Rhold_fc2_4 FC2_4 0 1k
Rhold_fc2_5 FC2_5 0 1k
Rhold_fc2_6 FC2_6 0 1k
Rhold_fc2_7 FC2_7 0 1k
Rhold_fc2_8 FC2_8 0 1k
Rhold_fc2_9 FC2_9 0 1k
Rhold_fc2_10 FC2_10 0 1k
Rhold_fc2_11 FC2_11 0 1k
Rhold_fc2_12 FC2_12 0 1k
Rhold_fc2_13 FC2_13 0 1k
Rhold_fc2_14 FC2_14 0 1k
Rhold_fc2_15 FC2_15 0 1k
Rhold_fc2_16 FC2_16 0 1k
Rhold_fc2_17 FC2_17 0 1k
Rhold_fc2_18 FC2_18 0 1k
Rhold_fc2_19 FC2_19 0 1k
Rhold_fc2_20 FC2_20 0 1k
Rhold_fc2_21 FC2_21 0 1k
Rhold_fc2_22 FC2_22 0 1k
Rhold_fc2_23 FC2_23 0 1k
Rhold_rc2_1 RC2_1 0 1k
Rhold_rc2_2 RC2_2 0 1k
Rhold_rc2_3 RC2_3 0 1k
Rhold_rc2_4 RC2_4 0 1k
Rhold_rc2_5 RC2_5 0 1k
Rhold_rc2_6 RC2_6 0 1k
Rhold_rc2_7 RC2_7 0 1k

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
wrdata waves.txt v(AC1) v(AC2) i(Vpin1) i(Vpin2) v(VDC) v(xrect.G1) v(xrect.G2)
.endc
