* ----------------------------------------------------------------------------
* macro_fixture.spice    Macro in its inductive link with supply ammeters
* ----------------------------------------------------------------------------

* The including deck sets vset and tpd (PD falling), and drives FREEZE, the
* VDD18 load and the code lines.

* Link and pin ammeters
Xlink  LINK1 LINK2 VDC 0 FREEZE inductive_link vset={vset}
+ amplitude0={amplitude0} current0={-0.022 * vset / 3.3}
Vpin1  LINK1 AC1 0
Vpin2  LINK2 AC2 0
Vsupply VDC VDC_CONTROL 0
Vsense1 AC1 SENSE1 0
Vsense2 AC2 SENSE2 0

* Macro levels
Xrect  AC1 AC2 VDC VDD18 0 GATE1 GATE2 0 EN_HV maaduct_rectifier
Xctl   AC1 AC2 SENSE1 SENSE2 VDC_CONTROL VDD18 0 PD TRIM2 0 0 GATE1 GATE2 EN_HV
+ CLK RST_N EARLY1 LATE1 EARLY2 LATE2 FC1_1 FC1_2 FC1_3 FC1_4 FC1_5 FC1_6 FC1_7
+ FC1_8 FC1_9 FC1_10 FC1_11 FC1_12 FC1_13 FC1_14 FC1_15 FC1_16 FC1_17 FC1_18
+ FC1_19 FC1_20 FC1_21 FC1_22 FC1_23 RC1_1 RC1_2 RC1_3 RC1_4 RC1_5 RC1_6 RC1_7
+ FC2_1 FC2_2 FC2_3 FC2_4 FC2_5 FC2_6 FC2_7 FC2_8 FC2_9 FC2_10 FC2_11 FC2_12
+ FC2_13 FC2_14 FC2_15 FC2_16 FC2_17 FC2_18 FC2_19 FC2_20 FC2_21 FC2_22 FC2_23
+ RC2_1 RC2_2 RC2_3 RC2_4 RC2_5 RC2_6 RC2_7 maaduct_control

* Power-down pin and static trim
Vpd    PD_SOURCE 0 pwl(0 {vset} {tpd} {vset} {tpd + 5n} 0)
Rpd    PD_SOURCE PD 1k
Rtrim2 TRIM2 VDC 1k

* Typed passive steady state, taken from a passive run at 3.3 V
.ic v(VDC)={vset} v(AC1)=-0.7 v(AC2)={vset + 0.05} v(LINK1)=-0.7
+ v(LINK2)={vset + 0.05}
