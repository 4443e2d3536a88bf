drive path bench: drive_logic, gate_driver and power_stage
* ----------------------------------------------------------------------------
* drive_path.sp    switch drive timing, flags and gate energy
* ----------------------------------------------------------------------------

.include ../netlist/drive_logic.spice
.include ../netlist/gate_driver.spice
.include ../netlist/power_stage.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdc      dc_source   0          {vdd}
Rdc      dc_source   vdc        0.2
Cdc      vdc         0          4.7n
Vdd18    v18_source  0          PWL(0 1.8 681n 1.8 691n 0)
Rdd18    v18_source  vdd18      1
Cdd18    vdd18       0          200p

* driver supply currents for the gate energy
Vmeter1  vdc         vdc_drive1 0
Vmeter2  vdd18       v18_drive1 0

* ----------------------------------------------------------------------------
* Device under test, side 1 active, side 2 held off
* ----------------------------------------------------------------------------

Xlogic1  rise fall ph rst_n vdd18 0 gate1 lead1 early1 late1   drive_logic
Xdrive1  gate1 0 en_hv v18_drive1 vdc_drive1 0 g1              gate_driver
Xdrive2  0 0 en_hv vdd18 vdc 0 g2                              gate_driver
Xstage   ac1 ac2 g1 g2 vdc 0                                   power_stage

* LEAD drives the comparator lead switch and each flag a d_cosim bridge. These
* loads and the wire loads on GATE and G1, as in the macro top level, are
* estimates.
Clead1   lead1       0          5f
Cearly1  early1      0          10f
Clate1   late1       0          10f
Cwire1   gate1       0          30f
Cwire2   g1          0          150f

* ----------------------------------------------------------------------------
* Switch node load
* ----------------------------------------------------------------------------

* Iac1 draws 20 mA out of AC1 all cycle, so AC1 sits on the MN1 drain junction
* while the switch is off and at -20 mA times Ron while it is on. The node moves
* little at either edge, as in tuned operation. AC2 is held near VDC, so MP1
* stays off.
Iac1     ac1         0          20m
Rac2     ac2         vdc        1k

* ----------------------------------------------------------------------------
* Control inputs, 1 kohm source resistance, 0.2 ns edges
* ----------------------------------------------------------------------------

* Cycles start at 10 ns, 73.7 ns apart. PH is high for the first half.
*   0, 1, 5  RISE 40 to 64 ns, FALL 41 to 60 ns (normal pulse)
*   2        FALL 39 to 47.6 ns, RISE 40 to 70 ns, so RISE is still high when
*            the sample closes about 16 ns after turn-off (late, early)
*   3        RISE and FALL high from 38 ns to the cycle end (maximum on-time)
*   4        RISE 40 to 50 ns, FALL stays low (blanking alone ends the pulse)
*   6, 7, 8  RISE 0.5 ns before, with and 0.5 ns after PH falling, FALL
*            1 ns after RISE (set race)
Vph      ph_source   0          PWL(
+ 0n 0  10n 0  10.2n 1.8  46.85n 1.8
+ 47.05n 0  83.7n 0  83.9n 1.8  120.55n 1.8
+ 120.75n 0  157.4n 0  157.6n 1.8  194.25n 1.8
+ 194.45n 0  231.1n 0  231.3n 1.8  267.95n 1.8
+ 268.15n 0  304.8n 0  305n 1.8  341.65n 1.8
+ 341.85n 0  378.5n 0  378.7n 1.8  415.35n 1.8
+ 415.55n 0  452.2n 0  452.4n 1.8  489.05n 1.8
+ 489.25n 0  525.9n 0  526.1n 1.8  562.75n 1.8
+ 562.95n 0  599.6n 0  599.8n 1.8  636.45n 1.8
+ 636.65n 0)
Vrise    rise_source 0          PWL(
+ 0n 0  50n 0  50.2n 1.8  74n 1.8
+ 74.2n 0  123.7n 0  123.9n 1.8  147.7n 1.8
+ 147.9n 0  197.4n 0  197.6n 1.8  227.4n 1.8
+ 227.6n 0  269.1n 0  269.3n 1.8  304.1n 1.8
+ 304.3n 0  344.8n 0  345n 1.8  354.8n 1.8
+ 355n 0  418.5n 0  418.7n 1.8  442.5n 1.8
+ 442.7n 0  488.55n 0  488.75n 1.8  512.2n 1.8
+ 512.4n 0  562.75n 0  562.95n 1.8  585.9n 1.8
+ 586.1n 0  636.95n 0  637.15n 1.8  659.6n 1.8
+ 659.8n 0)
Vfall    fall_source 0          PWL(
+ 0n 0  51n 0  51.2n 1.8  70n 1.8
+ 70.2n 0  124.7n 0  124.9n 1.8  143.7n 1.8
+ 143.9n 0  196.4n 0  196.6n 1.8  205n 1.8
+ 205.2n 0  270.1n 0  270.3n 1.8  304.1n 1.8
+ 304.3n 0  419.5n 0  419.7n 1.8  438.5n 1.8
+ 438.7n 0  489.55n 0  489.75n 1.8  512.2n 1.8
+ 512.4n 0  563.75n 0  563.95n 1.8  585.9n 1.8
+ 586.1n 0  637.95n 0  638.15n 1.8  659.6n 1.8
+ 659.8n 0)
Rph      ph_source   ph         1k
Rrise    rise_source rise       1k
Rfall    fall_source fall       1k

* EN_HV falls at 673 ns and VDD18 is removed from 681 to 691 ns, as in
* power-down, and the drivers must hold both gates low without it.
Vrst     rst_source  0          PWL(0 0 5n 0 5.2n 1.8)
Rrst     rst_source  rst_n      1k
Ven      en_source   0          PWL(0 {vdd} 673n {vdd} 673.2n 0)
Ren      en_source   en_hv      1k

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.save v(rise) v(fall) v(gate1) v(g1) v(g2) v(ac1) v(early1) v(late1)
+ v(xlogic1.window) i(vmeter1) i(vmeter2)
.tran 0.01n 750n 0 0.05n

* turn-on and turn-off paths and the sample delay (to the EARLY window close), cycle 1
* The window target waits past the close of cycle 0's window, about 88 ns.
.meas tran t_on   TRIG v(rise)  VAL=0.9 RISE=1 TD=83.7n TARG v(g1) VAL={vdd/2} RISE=1 TD=83.7n
.meas tran t_off  TRIG v(fall)  VAL=0.9 FALL=1 TD=83.7n TARG v(g1) VAL={vdd/2} FALL=1 TD=83.7n
.meas tran t_samp TRIG v(gate1) VAL=0.9 FALL=1 TD=83.7n TARG v(xlogic1.window) VAL=0.9 FALL=1 TD=110n
.meas tran t_on_ns     param='t_on*1e9'
.meas tran t_off_ns    param='t_off*1e9'
.meas tran t_sample_ns param='t_samp*1e9'

* maximum on-time, cycle 3, and blanking alone, cycle 4
.meas tran t_max   TRIG v(gate1) VAL=0.9 RISE=1 TD=231.1n TARG v(gate1) VAL=0.9 FALL=1 TD=231.1n
.meas tran t_blank TRIG v(gate1) VAL=0.9 RISE=1 TD=304.8n TARG v(gate1) VAL=0.9 FALL=1 TD=304.8n
.meas tran t_maxon_ns param='t_max*1e9'
.meas tran t_blank_ns param='t_blank*1e9'

* on-resistance 10 ns into the cycle 1 pulse
.meas tran v_on   FIND v(ac1) AT=133.7n
.meas tran ron_ohm param='-v_on/20m'

* gate drive energy of one switch over cycle 1, power of both at 13.56 MHz
.meas tran q_dc   INTEG i(vmeter1) FROM=83.7n TO=157.4n
.meas tran q_18   INTEG i(vmeter2) FROM=83.7n TO=157.4n
.meas tran gate_energy_pj param='(q_dc*vdd + q_18*1.8)*1e12'
.meas tran gate_power_mw  param='2*gate_energy_pj*1e-12*13.56e6*1e3'

* flags, read 30 ns into the following cycle, 0 expected after cycle 1 and
* 1 after cycle 2
.meas tran v_early1 FIND v(early1) AT=187.4n
.meas tran v_late1  FIND v(late1)  AT=187.4n
.meas tran v_early2 FIND v(early1) AT=261.1n
.meas tran v_late2  FIND v(late1)  AT=261.1n
.meas tran early_flag_c1 param='v_early1 > 0.9 ? 1 : 0'
.meas tran late_flag_c1  param='v_late1 > 0.9 ? 1 : 0'
.meas tran early_flag_c2 param='v_early2 > 0.9 ? 1 : 0'
.meas tran late_flag_c2  param='v_late2 > 0.9 ? 1 : 0'
.meas tran flag_errors   param='early_flag_c1 + late_flag_c1 + 2 - early_flag_c2 - late_flag_c2'

* set race, the gate held from turn-on until FALL ends the pulse
.meas tran race_early MIN v(g1) FROM=492.5n TO=511.9n
.meas tran race_even  MIN v(g1) FROM=566.7n TO=585.6n
.meas tran race_late  MIN v(g1) FROM=641n TO=659.3n
.meas tran race_low   param='race_early < race_even ? race_early : race_even'
.meas tran race_gate_min_pct param='100 * (race_low < race_late ? race_low : race_late) / vdd'

* idle side while running, and the active side without EN_HV and VDD18
.meas tran g2_peak_v   MAX v(g2) FROM=10n TO=673n
.meas tran hold_gate_v MAX v(g1) FROM=676n TO=750n

.end
