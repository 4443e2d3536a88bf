power_control bench
* ----------------------------------------------------------------------------
* power_control.sp    power-up order, brown-out and power-down current
* ----------------------------------------------------------------------------

.include ../netlist/bias.spice
.include ../netlist/ldo.spice
.include ../netlist/power_control.spice

* ----------------------------------------------------------------------------
* VDC feed
* ----------------------------------------------------------------------------

* The coil is a current source of about 5.3 kohm into the reservoir and the
* 500 ohm load. Its current ramps from zero over 100 us with no stored charge,
* to vdd/457 plus 0.65 mA, so VDC settles near vdd with the blocks running
* and about 0.3 V higher in power-down.
ICOIL  0      VDC    PWL(0 0 100u {vdd/456.9 + 0.65m})
RCOIL  VDC    0      5.3k
CRES   VDC    0      4.7n
RLOAD  VDC    0      500

* ammeters on each block's VDC pin
VIPC   VDC    VDCP   0
VIB    VDC    VDCB   0
VIL    VDC    VDCL   0
VIBL   VDC    VDCBL  0

* ----------------------------------------------------------------------------
* PD
* ----------------------------------------------------------------------------

* low through the slow ramp, a short high and a high inside the next VDD18
* ramp, a long high and a wake, then power-down to the end
VPD    PDSRC  0      PWL(0 0 165u 0 165.01u {vdd} 168u {vdd} 168.01u 0
+                        169.6u 0 169.61u {vdd} 170.4u {vdd} 170.41u 0
+                        185u 0 185.01u {vdd} 215u {vdd} 215.01u 0
+                        235u 0 235.01u {vdd} 250u {vdd})
RPD    PDSRC  PD     1k

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

XPC    PD VDCP VDD18 VREF IBP 0 ENB ENL EN_HV RST_N                 power_control
XBIAS  VDCB ENB VDC 0 0 0 VREF VLEAD IBC1 IBC2 IBL IBP              bias
XLDO   VDCL VREFL IBL ENL VDD18 0                                   ldo

* second bias for the LDO alone, so the dips below leave VREF and IBP alone
XBIASL VDCBL ENB VDC 0 0 0 VREFL VLEADL VDC VDC IBL VDC              bias

* ----------------------------------------------------------------------------
* VDD18 dips
* ----------------------------------------------------------------------------

* The dips load the LDO's reference, so the regulator itself takes VDD18 to
* about 1.65 V and 1.3 V. A pull-down on VDD18 would draw the pass device's
* full current from VDC and collapse it.
XMDA   VREFL  GDA    RDA    0      sky130_fd_pr__nfet_g5v0d10v5      w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
RDA    RDA    0      1.8Meg
XMDB   VREFL  GDB    RDB    0      sky130_fd_pr__nfet_g5v0d10v5      w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
RDB    RDB    0      510k

* 1.65 V for 2 us at 125 us, 1.3 V for 3 us at 135 us, 1.3 V for 0.5 us at 150 us
VGDA   GDAS   0      PWL(0 0 125u 0 125.02u 3.3 127u 3.3 127.02u 0)
RGDA   GDAS   GDA    1k
VGDB   GDBS   0      PWL(0 0 135u 0 135.02u 3.3 138u 3.3 138.02u 0
+                        150u 0 150.02u 3.3 150.5u 3.3 150.52u 0)
RGDB   GDBS   GDB    1k

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* comparator pair bias inputs, PMOS diodes on VDD18
XMD1   IBC1   IBC1   VDD18  VDD18  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2   IBC2   IBC2   VDD18  VDD18  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparator pairs 0.5 mA and external 0.05 mA at 1.8 V
RL18   VDD18  0      3.27k

* two gate driver enables, drive logic and tuning logic resets, estimates
CEN    EN_HV  0      100f
CRST   RST_N  0      100f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.tran 10n 250u 0 10n
.save v(VDC) v(PD) v(VDD18) v(EN_HV) v(RST_N) v(ENL) v(xpc.dis) v(xldo.gate)
+ i(VIPC) i(VIB) i(VIL)

.control
set num_threads=1
run

* Each figure starts at a value that fails its row, so a measure that finds
* no crossing never leaves an earlier value behind.
let release_v = 0
let release_vdc_v = 0
let release_rst_v = 0
let release_rst_vdc_v = 0
let vdc_drop_wake_v = 9
let release_us = 99
let bias_start_us = 99
let vdc_min_wake_v = 0
let discharge_gap_ns = -999
let shutdown_gap_ns = -999
let brownout_delay_us = -1

* A release is early while VDD18 is under 1.71 V, VDC under 2.5 V or PD high.
* Flags count only with their own rail above 0.6 V.
let en  = (v(EN_HV) gt 0.5*v(VDC)) * (v(VDC) gt 0.6)
let rst = (v(RST_N) gt 0.5*v(VDD18)) * (v(VDD18) gt 0.6)
let pdhigh = v(PD) gt 0.5*v(VDC)
let early = ((v(VDD18) lt 1.71) + (v(VDC) lt 2.5) + pdhigh) gt 0
let n = length(time)
let tk = time[1,n-1]
let enrise  = (en[1,n-1] gt en[0,n-2])
let enfall  = (en[1,n-1] lt en[0,n-2])
let rstrise = (rst[1,n-1] gt rst[0,n-2])
let early_edges = (enrise + rstrise) * early[1,n-1]
let early_releases = mean(early_edges) * (n-1)
let last_early_us = 1e6*vecmax(early_edges*tk)

* edge counts in each window
let win_c   = (tk gt 165u) * (tk lt 185u)
let win_dip = ((tk gt 124u) * (tk lt 134u)) + ((tk gt 149u) * (tk lt 160u))
let win_bo  = (tk gt 134u) * (tk lt 149u)
let releases_in_toggles = mean(enrise * win_c) * (n-1)
let false_resets = mean(enfall * win_dip) * (n-1)
let brownout_resets = mean(enfall * win_bo) * (n-1)
let enhalf  = v(EN_HV) - 0.5*v(VDC)
let pdhalf  = v(PD) - 0.5*v(VDC)
let passvsg = v(VDC) - v(xldo.gate)
meas tran enmax_end max enhalf from=146u to=148u
let rereleased = enmax_end gt 0

* (a) slow first power-up
meas tran t_en when enhalf=0 rise=1
meas tran release_v find v(VDD18) at=t_en
meas tran release_vdc_v find v(VDC) at=t_en
meas tran t_rst when v(RST_N)=0.9 rise=1
meas tran release_rst_v find v(VDD18) at=t_rst
meas tran release_rst_vdc_v find v(VDC) at=t_rst

* (c) VDD18 when PD rises inside its ramp
meas tran vdd18_at_toggle_v find v(VDD18) at=169.61u

* (d) brown-out delay from VDD18 below 1.5 V to EN_HV taken back
meas tran t_low when v(VDD18)=1.5 fall=1 td=134u
meas tran t_taken when enhalf=0 fall=1 td=134u
let brownout_delay_us = 1e6*(t_taken - t_low)

* (b) wake from PD falling with VDC up
meas tran t_pd when pdhalf=0 fall=1 td=214u
meas tran t_wake when enhalf=0 rise=1 td=214u
meas tran t_good when v(VDD18)=1.71 rise=1 td=214u
meas tran vdc_min_wake_v min v(VDC) from=t_pd to=t_good
meas tran vdc_at_pd find v(VDC) at=t_pd
let vdc_drop_wake_v = vdc_at_pd - vdc_min_wake_v
meas tran t_dis_off when v(xpc.dis)=0.5 fall=1 td=214u
meas tran t_pass_on when passvsg=0.7 rise=1 td=214u
meas tran t_enl when v(ENL)=1.5 rise=1 td=214u
let release_us = 1e6*(t_wake - t_pd)
let bias_start_us = 1e6*(t_enl - t_pd)
let discharge_gap_ns = 1e9*(t_pass_on - t_dis_off)

* (e) PD rising, then power-down current of this block
meas tran t_pass_off when passvsg=0.7 fall=1 td=234u
meas tran t_dis_on when v(xpc.dis)=0.5 rise=1 td=234u
let shutdown_gap_ns = 1e9*(t_dis_on - t_pass_off)
meas tran ipc_pd avg i(VIPC) from=245u to=250u
meas tran ipc_on avg i(VIPC) from=142u to=148u
meas tran ibias_pd avg i(VIB) from=245u to=250u
meas tran ildo_pd avg i(VIL) from=245u to=250u
let pd_current_ua = 1e6*ipc_pd
let active_current_ua = 1e6*ipc_on
let pd_bias_ldo_ua = 1e6*(ibias_pd + ildo_pd)

* VDD18 dip levels
meas tran dip_mild_v min v(VDD18) from=124u to=130u
meas tran dip_deep_v min v(VDD18) from=134u to=140u
meas tran dip_short_v min v(VDD18) from=149u to=153u

print release_v release_vdc_v release_rst_v release_rst_vdc_v early_releases last_early_us releases_in_toggles vdd18_at_toggle_v
print release_us bias_start_us vdc_min_wake_v vdc_drop_wake_v discharge_gap_ns shutdown_gap_ns
print false_resets brownout_resets rereleased brownout_delay_us
print pd_current_ua active_current_ua pd_bias_ldo_ua dip_mild_v dip_deep_v dip_short_v
.endc

.end
