* ----------------------------------------------------------------------------
* maaduct.spice    Rectifier, control and macro top levels
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Rectifier: bridge and gate drivers
* ----------------------------------------------------------------------------

.subckt maaduct_rectifier AC1 AC2 VDC VDD18 VSS GATE1 GATE2 LSK EN_HV

Xbridge  AC1 AC2 G1 G2 VDC VSS                    power_stage
Xdriver1 GATE1 LSK EN_HV VDD18 VDC VSS G1         gate_driver
Xdriver2 GATE2 LSK EN_HV VDD18 VDC VSS G2         gate_driver

* Wire load estimates
Cwire_g1 G1 VSS 150f
Cwire_g2 G2 VSS 150f

.ends maaduct_rectifier

* ----------------------------------------------------------------------------
* Control: comparators, drive logic, bias, LDO, power control
* ----------------------------------------------------------------------------

* The tuning logic sits beside this level, so a testbench can hold the codes.
* SENSE1 and SENSE2 are the comparator inputs, joined to the switch drains at
* the macro level, so a testbench can read their current.
.subckt maaduct_control AC1 AC2 SENSE1 SENSE2 VDC VDD18 VSS PD TRIM2 TRIM1 TRIM0 GATE1 GATE2
+ EN_HV CLK RST_N EARLY1 LATE1 EARLY2 LATE2 FC1_1 FC1_2 FC1_3 FC1_4 FC1_5
+ FC1_6 FC1_7 FC1_8 FC1_9 FC1_10 FC1_11 FC1_12 FC1_13 FC1_14 FC1_15 FC1_16
+ FC1_17 FC1_18 FC1_19 FC1_20 FC1_21 FC1_22 FC1_23 RC1_1 RC1_2 RC1_3 RC1_4
+ RC1_5 RC1_6 RC1_7 FC2_1 FC2_2 FC2_3 FC2_4 FC2_5 FC2_6 FC2_7 FC2_8 FC2_9
+ FC2_10 FC2_11 FC2_12 FC2_13 FC2_14 FC2_15 FC2_16 FC2_17 FC2_18 FC2_19 FC2_20
+ FC2_21 FC2_22 FC2_23 RC2_1 RC2_2 RC2_3 RC2_4 RC2_5 RC2_6 RC2_7

* Supplies and enables
Xbias    VDC ENB TRIM2 TRIM1 TRIM0 VSS VREF VLEAD IBC1 IBC2 IBL IBP bias
Xldo     VDC VREF IBL ENL VDD18 VSS ldo
Xpower   PD VDC VDD18 VREF IBP VSS ENB ENL EN_HV RST_N power_control

* Carrier clock
Xclock   AC1 AC2 VDD18 VSS CLK PH1 PH2 clock_squarer

* Side 1
Xcompare1 SENSE1 VLEAD IBC1 LEAD1 RC1_1 RC1_2 RC1_3 RC1_4 RC1_5 RC1_6 RC1_7 FC1_1
+ FC1_2 FC1_3 FC1_4 FC1_5 FC1_6 FC1_7 FC1_8 FC1_9 FC1_10 FC1_11 FC1_12 FC1_13
+ FC1_14 FC1_15 FC1_16 FC1_17 FC1_18 FC1_19 FC1_20 FC1_21 FC1_22 FC1_23 RISE1
+ FALL1 EN_HV VDC VDD18 VSS VSS comparator_pair
Xdrive1  RISE1 FALL1 PH1 RST_N VDD18 VSS GATE1 LEAD1 EARLY1 LATE1 drive_logic

* Side 2
Xcompare2 SENSE2 VLEAD IBC2 LEAD2 RC2_1 RC2_2 RC2_3 RC2_4 RC2_5 RC2_6 RC2_7 FC2_1
+ FC2_2 FC2_3 FC2_4 FC2_5 FC2_6 FC2_7 FC2_8 FC2_9 FC2_10 FC2_11 FC2_12 FC2_13
+ FC2_14 FC2_15 FC2_16 FC2_17 FC2_18 FC2_19 FC2_20 FC2_21 FC2_22 FC2_23 RISE2
+ FALL2 EN_HV VDC VDD18 VSS VSS comparator_pair
Xdrive2  RISE2 FALL2 PH2 RST_N VDD18 VSS GATE2 LEAD2 EARLY2 LATE2 drive_logic

* Wire load estimates
Cwire_vlead VLEAD VSS 100f
Cwire_ibc1  IBC1  VSS 50f
Cwire_ibc2  IBC2  VSS 50f
Cwire_clk   CLK   VSS 50f
Cwire_ph1   PH1   VSS 30f
Cwire_ph2   PH2   VSS 30f
Cwire_gate1 GATE1 VSS 30f
Cwire_gate2 GATE2 VSS 30f
Cwire_rst   RST_N VSS 50f

.ends maaduct_control

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------

.subckt maaduct AC1 AC2 VDC VDD18 VSS PD TRIM_REF2 TRIM_REF1 TRIM_REF0

* Load-shift keying is not used yet, so its driver input is tied low.
Xrectifier AC1 AC2 VDC VDD18 VSS GATE1 GATE2 VSS EN_HV maaduct_rectifier
Xcontrol   AC1 AC2 AC1 AC2 VDC VDD18 VSS PD TRIM_REF2 TRIM_REF1 TRIM_REF0 GATE1 GATE2
+ EN_HV CLK RST_N EARLY1 LATE1 EARLY2 LATE2 FC1_1 FC1_2 FC1_3 FC1_4 FC1_5
+ FC1_6 FC1_7 FC1_8 FC1_9 FC1_10 FC1_11 FC1_12 FC1_13 FC1_14 FC1_15 FC1_16
+ FC1_17 FC1_18 FC1_19 FC1_20 FC1_21 FC1_22 FC1_23 RC1_1 RC1_2 RC1_3 RC1_4
+ RC1_5 RC1_6 RC1_7 FC2_1 FC2_2 FC2_3 FC2_4 FC2_5 FC2_6 FC2_7 FC2_8 FC2_9
+ FC2_10 FC2_11 FC2_12 FC2_13 FC2_14 FC2_15 FC2_16 FC2_17 FC2_18 FC2_19 FC2_20
+ FC2_21 FC2_22 FC2_23 RC2_1 RC2_2 RC2_3 RC2_4 RC2_5 RC2_6 RC2_7
+ maaduct_control
Xtuning    CLK RST_N EARLY1 LATE1 EARLY2 LATE2 FC1_1 FC1_2 FC1_3 FC1_4 FC1_5
+ FC1_6 FC1_7 FC1_8 FC1_9 FC1_10 FC1_11 FC1_12 FC1_13 FC1_14 FC1_15 FC1_16
+ FC1_17 FC1_18 FC1_19 FC1_20 FC1_21 FC1_22 FC1_23 RC1_1 RC1_2 RC1_3 RC1_4
+ RC1_5 RC1_6 RC1_7 FC2_1 FC2_2 FC2_3 FC2_4 FC2_5 FC2_6 FC2_7 FC2_8 FC2_9
+ FC2_10 FC2_11 FC2_12 FC2_13 FC2_14 FC2_15 FC2_16 FC2_17 FC2_18 FC2_19 FC2_20
+ FC2_21 FC2_22 FC2_23 RC2_1 RC2_2 RC2_3 RC2_4 RC2_5 RC2_6 RC2_7 TRACK1 WIDEN1
+ TRACK2 WIDEN2 tuning_logic

.ends maaduct
