power_control bench
* ----------------------------------------------------------------------------
* power_control.sp    release, brown-out and power-down current
* ----------------------------------------------------------------------------

.include ../netlist/bias.spice
.include ../netlist/power_control.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VSUP   SUP    0      {vdd}
RSUP   SUP    VDC    1
V18    R18    0      1.8
RR18   R18    RAIL18 10

* PD falls at 2 us and rises again at 28 us
VPD    PDSRC  0      PWL(0 {vdd} 2u {vdd} 2.005u 0 28u 0 28.005u {vdd} 34u {vdd})
RPD    PDSRC  PD     1k

* VDD18 ramp, a 1.65 V dip of 2 us, a 1.3 V dip of 3 us, a 1.3 V dip of 0.5 us
VV18   V18SRC 0      PWL(0 0 3u 0 8u 1.8 12u 1.8 12.1u 1.65 14.1u 1.65 14.2u 1.8
+                        18u 1.8 18.1u 1.3 21.1u 1.3 21.2u 1.8 24u 1.8 24.05u 1.3
+                        24.55u 1.3 24.6u 1.8 28u 1.8 28.1u 0 34u 0)
RV18   V18SRC VDD18  1k

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

XPC    PD VDC VDD18 VREF IBP 0 ENB EN_HV RST_N                      power_control
XBIAS  VDC ENB VDC 0 0 0 VREF VLEAD IBC1 IBC2 IBL IBP               bias

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* bias outputs into diodes as in the comparator pairs and the LDO
XMD1   IBC1   IBC1   RAIL18 RAIL18 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2   IBC2   IBC2   RAIL18 RAIL18 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDL   IBL    IBL    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* two gate driver enables and the logic reset input, estimates
CEN    EN_HV  0      50f
CRST   RST_N  0      20f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.tran 2n 34u 0 10n
.save v(SUP) v(PD) v(VDD18) v(EN_HV) v(RST_N) i(VSUP)

* Each window holds one disturbance, and an output taken low inside it counts once.
.control
run
meas tran vsupply avg v(SUP) from=0 to=1u
let half = vsupply/2
meas tran release find v(VDD18) when v(EN_HV)=$&half rise=1
meas tran enmin_a min v(EN_HV) from=9u to=17.9u
meas tran rstmin_a min v(RST_N) from=9u to=17.9u
meas tran enmin_b min v(EN_HV) from=23u to=27.9u
meas tran rstmin_b min v(RST_N) from=23u to=27.9u
meas tran enmin_bo min v(EN_HV) from=18u to=21.5u
meas tran rstmin_bo min v(RST_N) from=18u to=21.5u
meas tran enmax_end max v(EN_HV) from=23u to=27.9u
meas tran idd avg i(VSUP) from=32u to=34u
meas tran tlow when v(VDD18)=1.5 fall=1 td=9u
meas tran ttaken when v(EN_HV)=$&half fall=1 td=9u
let release_v = release
let false_resets = ((enmin_a lt half) or (rstmin_a lt 0.9)) + ((enmin_b lt half) or (rstmin_b lt 0.9))
let brownout_resets = (enmin_bo lt half) and (rstmin_bo lt 0.9)
let rereleased = enmax_end gt half
let pd_current_ua = -1e6*idd
let brownout_delay_us = 1e6*(ttaken-tlow)
print release_v false_resets brownout_resets rereleased brownout_delay_us pd_current_ua
.endc

.end
