bias bench
* ----------------------------------------------------------------------------
* bias.sp    bias start-up, first power-up and lead voltage load
* ----------------------------------------------------------------------------

.include ../netlist/bias.spice
.include ../netlist/ldo.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VSUP   SUP    0      {vdd}
RSUP   SUP    VDC    1
VIB    VDC    VDCB   0
V18    R18    0      1.8
RR18   R18    RAIL18 10

* Enable as power control drives it, rising at 2 us and falling at 15 us
VEN    ENSRC  0      PULSE(0 {vdd} 2u 5n 5n 13u 200u)
REN    ENSRC  ENB    1k

* First power-up, VDC from 0 V in 50 us with the enable tied to it
VSUPR  SUPR   0      PWL(0 0 50u {vdd})
RSUPR  SUPR   VDCR   1
VIBR   VDCR   VDCRB  0
RENR   SUPR   ENBR   1k

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

XBIAS  VDCB ENB VDC 0 0 0 VREF VLEAD IBC1 IBC2 IBL IBP             bias
XLDO   VDC VREF IBLL ENB VDD18 0                                    ldo
XBIASR VDCRB ENBR VDCR 0 0 0 VREFR VLEADR IBC1R IBC2R IBLR IBPR     bias

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* comparator pair bias inputs, PMOS diodes to a 1.8 V rail
VM1    D1     IBC1   0
XMD1   D1     D1     RAIL18 RAIL18 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VM2    D2     IBC2   0
XMD2   D2     D2     RAIL18 RAIL18 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LDO bias input, and the power control input diode
VML    IBLL   IBL    0
VMP    DP     IBP    0
XMDP   DP     DP     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

* comparator pairs on VDD18, and the external load
XRCMP  VDD18  0      0       sky130_fd_pr__res_high_po w=1 l=10
XRLOAD VDD18  0      0       sky130_fd_pr__res_high_po w=1 l=110

* rise reference devices of both sides, 20 uA each into VLEAD while armed
ILD1   RAIL18 VLEAD  PULSE(0 20u 10u 1n 1n 40n 73.7n)
ILD2   RAIL18 VLEAD  PULSE(0 20u 10.03685u 1n 1n 40n 73.7n)
CLEAD  VLEAD  0      2p

* first power-up instance, without the lead pulses. Its second comparator
* output is held at 0.4 V, the sink's compliance limit.
VM1R   D1R    IBC1R  0
XMD1R  D1R    D1R    RAIL18 RAIL18 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
V04    S04    0      0.4
R04    S04    D2R    1k
VM2R   D2R    IBC2R  0
XMDLR  IBLR   IBLR   VDCR   VDCR   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMDPR  IBPR   IBPR   VDCR   VDCR   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
CREFR  VREFR  0      0.3p
CLEADR VLEADR 0      2p

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Gear integration, because the trapezoidal rule rings step to step in the
* measured branch currents
.option method=gear
.tran 1n 70u 0 5n
.save v(SUP) v(ENB) v(VREF) v(VLEAD) v(VDD18) i(VM1) i(VM2) i(VML) i(VMP) i(VIB) i(VSUP)
+ v(VDCR) v(VREFR) v(VLEADR) i(VM1R) i(VM2R) i(VIBR)
+ v(xbias.pg) v(xbias.ng) v(xbias.e1) v(xbias.nb) v(xbias.x)

* IBC1 can pass 90% on a start-up overshoot, so the start time is its last
* rising crossing of 90% of the settled value
.control
set num_threads=1
run

* start-up from the enable
meas tran vsupply avg v(SUP) from=0 to=1u
let half = vsupply/2
meas tran ten when v(ENB)=$&half rise=1
meas tran ifinal avg i(VM1) from=9u to=9.9u
let i90 = 0.9*ifinal
meas tran t90 when i(VM1)=$&i90 rise=LAST to=9.9u
let i10 = 0.1*ifinal
meas tran t10 when i(VM1)=$&i10 rise=1
meas tran vrefavg avg v(VREF) from=9u to=9.9u
meas tran vleadavg avg v(VLEAD) from=9u to=9.9u
meas tran vrefmax max v(VREF) from=7u to=9.9u
meas tran vrefmin min v(VREF) from=7u to=9.9u
meas tran vrefpeak max v(VREF) from=2u to=9.9u
meas tran vref3 find v(VREF) at=5u
meas tran vdd3 find v(VDD18) at=5u
meas tran ibcpeak max i(VM1) from=2u to=9.9u

* lead pulses
meas tran vlead_max max v(VLEAD) from=10.5u to=14.9u
meas tran vlead_min min v(VLEAD) from=10.5u to=14.9u

* supply and output currents
meas tran ivdc avg i(VIB) from=9u to=9.9u
meas tran ic2 avg i(VM2) from=9u to=9.9u
meas tran il avg i(VML) from=9u to=9.9u
meas tran ip avg i(VMP) from=9u to=9.9u
meas tran ipd avg i(VSUP) from=18u to=20u

* VDD18 and power-down
meas tran vddpeak max v(VDD18) from=2u to=9.9u
meas tran vddavg avg v(VDD18) from=12u to=14.9u
meas tran ipdbias avg i(VIB) from=18u to=20u

* IBP against IBC1, and IBP before the enable
let ip10 = 0.1*ip
meas tran tp10 when i(VMP)=$&ip10 rise=1
meas tran ipbefore max i(VMP) from=0 to=2u

* headroom of the core and mirror outputs, running
meas tran vpg avg v(xbias.pg) from=9u to=9.9u
meas tran vng avg v(xbias.ng) from=9u to=9.9u
meas tran ve1 avg v(xbias.e1) from=9u to=9.9u
meas tran vnb avg v(xbias.nb) from=9u to=9.9u
meas tran vx avg v(xbias.x) from=9u to=9.9u

* figures
let start_us = (t90-ten)*1e6
let vref_v = vrefavg
let vref_peak_v = vrefpeak
let vref_3us_err_pct = 100*(vref3-vrefavg)/vrefavg
let vdd18_3us_err_pct = 100*(vdd3-vddavg)/vddavg
let ibc_peak_ua = ibcpeak*1e6
let vlead_v = vleadavg
let vlead_dev_mv = 1e3*(vlead_max-vlead_min)
let ibias_ua = ivdc*1e6
let ibc_ua = ifinal*1e6
let ibc2_ua = ic2*1e6
let ibl_ua = il*1e6
let ibp_ua = ip*1e6
let itotal_ua = (ivdc+ifinal+ic2+il+ip)*1e6
let ibp_lag_us = (tp10-t10)*1e6
let ibp_off_na = ipbefore*1e9
let vref_ripple_mv = 1e3*(vrefmax-vrefmin)
let pd_current_ua = -1e6*ipd
let vdd18_peak_v = vddpeak
let vdd18_v = vddavg
let bias_pd_current_ua = 1e6*ipdbias
let mp1_vsd_v = vsupply-vng
let mn2_vds_v = vpg-ve1
let mp2_vsg_v = vsupply-vpg
let x_v = vx
let nb_v = vnb
print start_us ibc_peak_ua vref_v vref_peak_v vref_3us_err_pct vdd18_3us_err_pct vref_ripple_mv vlead_v vlead_dev_mv
print ibias_ua ibc_ua ibc2_ua ibl_ua ibp_ua itotal_ua ibp_lag_us ibp_off_na
print vdd18_peak_v vdd18_v pd_current_ua bias_pd_current_ua mp1_vsd_v mn2_vds_v mp2_vsg_v x_v nb_v

* first power-up: time from the start of the VDC ramp, and the VDC reached
meas tran ifinalr avg i(VM1R) from=65u to=69u
let i90r = 0.9*ifinalr
meas tran t90r when i(VM1R)=$&i90r rise=LAST to=64u
meas tran vdcstart find v(VDCR) at=t90r
meas tran vrefravg avg v(VREFR) from=65u to=69u
meas tran vrefrpeak max v(VREFR) from=0 to=69u
meas tran ivdcr avg i(VIBR) from=65u to=69u
meas tran ic2r avg i(VM2R) from=65u to=69u
let start_ramp_us = t90r*1e6
let start_ramp_vdc_v = vdcstart
let ibc_ramp_ua = ifinalr*1e6
let vref_ramp_v = vrefravg
let vref_ramp_peak_v = vrefrpeak
let ibias_ramp_ua = ivdcr*1e6
let ibc_at_0v4_pct = 100*ic2r/ifinalr
print start_ramp_us start_ramp_vdc_v ibc_ramp_ua vref_ramp_v vref_ramp_peak_v ibias_ramp_ua ibc_at_0v4_pct
.endc

.end
