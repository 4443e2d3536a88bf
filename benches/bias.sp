bias bench
* ----------------------------------------------------------------------------
* bias.sp    bias start-up from PD and lead voltage load
* ----------------------------------------------------------------------------

.include ../netlist/bias.spice
.include ../netlist/ldo.spice
.include ../netlist/power_control.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VSUP   SUP    0      {vdd}
RSUP   SUP    VDC    1
VIB    VDC    VDCB   0
V18    R18    0      1.8
RR18   R18    RAIL18 10

* PD falls at 2 us and rises at 15 us through the pin resistance
VPD    PDSRC  0      PULSE({vdd} 0 2u 5n 5n 13u 200u)
RPD    PDSRC  PD     1k

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

XPC    PD VDC VDD18 VREF IBP 0 ENB EN_HV RST_N                      power_control
XBIAS  VDCB ENB VDC 0 0 0 VREF VLEAD IBC1 IBC2 IBL IBP              bias
XLDO   VDC VREF IBL ENB VDD18 0                                     ldo

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* comparator pair bias inputs, PMOS diodes to a 1.8 V rail
VM1    D1     IBC1   0
XMD1   D1     D1     RAIL18 RAIL18 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VM2    D2     IBC2   0
XMD2   D2     D2     RAIL18 RAIL18 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparator pairs on VDD18, and the external load
XRCMP  VDD18  0      0       sky130_fd_pr__res_high_po w=1 l=10
XRLOAD VDD18  0      0       sky130_fd_pr__res_high_po w=1 l=110

* rise reference devices of both sides, 20 uA each into VLEAD while armed
ILD1   RAIL18 VLEAD  PULSE(0 20u 10u 1n 1n 40n 73.7n)
ILD2   RAIL18 VLEAD  PULSE(0 20u 10.03685u 1n 1n 40n 73.7n)
CLEAD  VLEAD  0      2p

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.tran 1n 20u 0 5n
.save v(SUP) v(PD) v(VREF) v(VLEAD) v(VDD18) i(VM1) i(VIB) i(VSUP)

* 90% point of IBC1 needs the settled value first
.control
run
meas tran vsupply avg v(SUP) from=0 to=1u
let half = vsupply/2
meas tran tpd when v(PD)=$&half fall=1
meas tran ifinal avg i(VM1) from=9u to=9.9u
let i90 = 0.9*ifinal
meas tran t90 when i(VM1)=$&i90 rise=1
meas tran vrefavg avg v(VREF) from=9u to=9.9u
meas tran vleadavg avg v(VLEAD) from=9u to=9.9u
meas tran vrefmax max v(VREF) from=7u to=9.9u
meas tran vrefmin min v(VREF) from=7u to=9.9u
meas tran vlead_max max v(VLEAD) from=10.5u to=14.9u
meas tran vlead_min min v(VLEAD) from=10.5u to=14.9u
meas tran ivdc avg i(VIB) from=9u to=9.9u
meas tran ipd avg i(VSUP) from=18u to=20u
meas tran vddpeak max v(VDD18) from=2u to=9.9u
let start_us = (t90-tpd)*1e6
let vref_v = vrefavg
let vlead_v = vleadavg
let vlead_dev_mv = 1e3*(vlead_max-vlead_min)
let ibias_ua = ivdc*1e6
let ibc_ua = ifinal*1e6
let vref_ripple_mv = 1e3*(vrefmax-vrefmin)
let pd_current_ua = -1e6*ipd
let vdd18_peak_v = vddpeak
print start_us vref_v vref_ripple_mv vlead_v vlead_dev_mv ibias_ua ibc_ua vdd18_peak_v pd_current_ua
.endc

.end
