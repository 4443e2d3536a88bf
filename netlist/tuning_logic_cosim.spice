* ----------------------------------------------------------------------------
* tuning_logic_cosim.spice    Tuning logic in Icarus through d_cosim
* ----------------------------------------------------------------------------

.subckt tuning_logic CLK RST_N EARLY1 LATE1 EARLY2 LATE2 FC1_1 FC1_2 FC1_3
+ FC1_4 FC1_5 FC1_6 FC1_7 FC1_8 FC1_9 FC1_10 FC1_11 FC1_12 FC1_13 FC1_14
+ FC1_15 FC1_16 FC1_17 FC1_18 FC1_19 FC1_20 FC1_21 FC1_22 FC1_23 RC1_1 RC1_2
+ RC1_3 RC1_4 RC1_5 RC1_6 RC1_7 FC2_1 FC2_2 FC2_3 FC2_4 FC2_5 FC2_6 FC2_7
+ FC2_8 FC2_9 FC2_10 FC2_11 FC2_12 FC2_13 FC2_14 FC2_15 FC2_16 FC2_17 FC2_18
+ FC2_19 FC2_20 FC2_21 FC2_22 FC2_23 RC2_1 RC2_2 RC2_3 RC2_4 RC2_5 RC2_6 RC2_7
+ TRACK1 WIDEN1 TRACK2 WIDEN2

* Input bridges
* One threshold for both levels keeps every edge clean, so Icarus never sees
* 0-X-1 as two clock edges.
Ain [CLK RST_N EARLY1 LATE1 EARLY2 LATE2] [clk_d rst_n_d early1_d late1_d
+ early2_d late2_d] logic_in
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p)

* Logic core
* The first node of each vector is the most significant bit of the module
* ports, taken in their order (pins_in, side1_out, side2_out). The code lines
* follow the clock by 2 ns. With a shorter delay d_cosim cuts the analog time
* step back to each logic output, and a later rejected step then finds Icarus
* ahead of ngspice, which it reports as a time reversal.
Acore [clk_d rst_n_d early1_d late1_d early2_d late2_d] [fc1_23_d fc1_22_d
+ fc1_21_d fc1_20_d fc1_19_d fc1_18_d fc1_17_d fc1_16_d fc1_15_d fc1_14_d
+ fc1_13_d fc1_12_d fc1_11_d fc1_10_d fc1_9_d fc1_8_d fc1_7_d fc1_6_d fc1_5_d
+ fc1_4_d fc1_3_d fc1_2_d fc1_1_d rc1_7_d rc1_6_d rc1_5_d rc1_4_d rc1_3_d
+ rc1_2_d rc1_1_d widen1_d track1_d fc2_23_d fc2_22_d fc2_21_d fc2_20_d
+ fc2_19_d fc2_18_d fc2_17_d fc2_16_d fc2_15_d fc2_14_d fc2_13_d fc2_12_d
+ fc2_11_d fc2_10_d fc2_9_d fc2_8_d fc2_7_d fc2_6_d fc2_5_d fc2_4_d fc2_3_d
+ fc2_2_d fc2_1_d rc2_7_d rc2_6_d rc2_5_d rc2_4_d rc2_3_d rc2_2_d rc2_1_d
+ widen2_d track2_d] logic_core
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tuning_logic.vvp"] delay=2n

* Output bridges
Aout [fc1_23_d fc1_22_d fc1_21_d fc1_20_d fc1_19_d fc1_18_d fc1_17_d fc1_16_d
+ fc1_15_d fc1_14_d fc1_13_d fc1_12_d fc1_11_d fc1_10_d fc1_9_d fc1_8_d
+ fc1_7_d fc1_6_d fc1_5_d fc1_4_d fc1_3_d fc1_2_d fc1_1_d rc1_7_d rc1_6_d
+ rc1_5_d rc1_4_d rc1_3_d rc1_2_d rc1_1_d widen1_d track1_d fc2_23_d fc2_22_d
+ fc2_21_d fc2_20_d fc2_19_d fc2_18_d fc2_17_d fc2_16_d fc2_15_d fc2_14_d
+ fc2_13_d fc2_12_d fc2_11_d fc2_10_d fc2_9_d fc2_8_d fc2_7_d fc2_6_d fc2_5_d
+ fc2_4_d fc2_3_d fc2_2_d fc2_1_d rc2_7_d rc2_6_d rc2_5_d rc2_4_d rc2_3_d
+ rc2_2_d rc2_1_d widen2_d track2_d] [FC1_23 FC1_22 FC1_21 FC1_20 FC1_19
+ FC1_18 FC1_17 FC1_16 FC1_15 FC1_14 FC1_13 FC1_12 FC1_11 FC1_10 FC1_9 FC1_8
+ FC1_7 FC1_6 FC1_5 FC1_4 FC1_3 FC1_2 FC1_1 RC1_7 RC1_6 RC1_5 RC1_4 RC1_3
+ RC1_2 RC1_1 WIDEN1 TRACK1 FC2_23 FC2_22 FC2_21 FC2_20 FC2_19 FC2_18 FC2_17
+ FC2_16 FC2_15 FC2_14 FC2_13 FC2_12 FC2_11 FC2_10 FC2_9 FC2_8 FC2_7 FC2_6
+ FC2_5 FC2_4 FC2_3 FC2_2 FC2_1 RC2_7 RC2_6 RC2_5 RC2_4 RC2_3 RC2_2 RC2_1
+ WIDEN2 TRACK2] logic_out
.model logic_out dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=200p t_fall=200p)

.ends tuning_logic
