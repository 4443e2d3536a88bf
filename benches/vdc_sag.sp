vdc sag bench
* ----------------------------------------------------------------------------
* vdc_sag.sp    Brown-out and recovery on a carrier dip
* ----------------------------------------------------------------------------

.include ../netlist/maaduct.spice
.include ../netlist/tuning_logic_cosim.spice
.include inductive_link.spice

* ----------------------------------------------------------------------------
* Timing in carrier cycles
* ----------------------------------------------------------------------------

.param period     = {1 / 13.56e6}
.param vset       = {vdd}
.param amplitude0 = {2.5 * vdd / 3.3}
.param tpd        = {10 * period}
.param tdip       = {50 * period}
.param thold      = 5u
.param tstop      = {260 * period}

* EMF amplitude taken off during the dip, and the slope of its edges
.param drop       = 1.5
.param tedge      = 200n

.include macro_fixture.spice

* ----------------------------------------------------------------------------
* Carrier dip
* ----------------------------------------------------------------------------

* Transmitter held through the dip
Vfreeze FREEZE 0 pwl(0 0 {tdip} 0 {tdip + 1n} 1 {tdip + thold + tedge + 10n} 1
+ {tdip + thold + tedge + 11n} 0)

* The dip draws charge from the transmitter's amplitude integrator and then
* returns the same charge with the loop held, so the carrier comes back at its
* amplitude before the dip. The loop then runs again, because the passive
* bridge alone would leave VDC near the 2.65 V that the release waits for.
Idip   xlink.integral 0 pwl(0 0 {tdip + 10n} 0 {tdip + 11n} {1n * drop / tedge}
+ {tdip + 10n + tedge} {1n * drop / tedge} {tdip + 11n + tedge} 0
+ {tdip + thold} 0 {tdip + thold + 1n} {-1n * drop / tedge}
+ {tdip + thold + tedge} {-1n * drop / tedge} {tdip + thold + tedge + 1n} 0)

* Time since the re-release after the dip, 1 V per us. The first drive pulse
* comes about 7 cycles after a release, so the run stops 2.4 us after it and
* the last 20 cycles are all switching cycles.
Brun   0 RUN_TIME I = (time > {tdip + thold} && v(RST_N) > 0.9) ? 1u : 0
Crun   RUN_TIME 0 1p

* ----------------------------------------------------------------------------
* Load and tuning logic
* ----------------------------------------------------------------------------

* VDD18 external load, 0.05 mA at 1.8 V
Rext   VDD18 0 36k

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

.save v(AC1) v(AC2) v(VDC) v(VDD18) v(xrect.G1) v(xrect.G2) v(RST_N) v(EN_HV)
+ v(RUN_TIME) v(xlink.integral)

* Same step ceiling and xtrtol as the other whole-macro benches
.tran 0.1n {tstop} 0 0.4n uic

.control
set xtrtol=3
stop when v(RUN_TIME) > 2.4
run
set wr_singlescale
set wr_vecnames
option numdgt=10
rusage everything
wrdata waves.txt v(AC1) v(AC2) v(VDC) v(VDD18) v(xrect.G1) v(xrect.G2) v(RST_N) v(EN_HV) v(xlink.integral)

* Times and flags, each flag counted only while its own rail is above 0.6 V.
* tdip and tback repeat the .param lines, which the control section cannot read.
let period = 1/13.56e6
let tdip = 50*period
let tback = tdip + 5u
let n = length(time)
let tend = time[n-1]
let tk = time[1,n-1]
let after = tk gt tdip
let enhalf = v(EN_HV) - 0.5*v(VDC)
let rsthalf = v(RST_N) - 0.5*v(VDD18)
let en = (enhalf gt 0) * (v(VDC) gt 0.6)
let rst = (rsthalf gt 0) * (v(VDD18) gt 0.6)

* Every figure starts at a value that reads as a failure, and a measure that
* depends on an earlier time runs only once that time was found.
let first_release_cycles = -1
let vdd18_before_v = 0
let below_1v5_us = 0
let takeback_delay_us = -1
let rerelease_vdd18_v = 0
let rerelease_after_dip_us = -1
let t_first = 0
let t_low = 0
let t_high = 0
let t_en_back = 0
let t_en_again = 0
let t_rst_again = 0
let t_rst_back = 0
let takeback_vdd18_v = 0
let takeback_vdc_v = 0

* release before the dip
meas tran t_first when v(RST_N)=0.9 rise=1
if t_first > 0
  if t_first < tdip
    let first_release_cycles = t_first/period
    meas tran vdd18_before_v avg v(VDD18) from=$&t_first to=$&tdip
  end
end

* sag
meas tran vdd18_min_v min v(VDD18) from=$&tdip to=$&tend
meas tran vdc_min_v min v(VDC) from=$&tdip to=$&tend
meas tran t_low when v(VDD18)=1.5 fall=1 td=$&tdip
if t_low > 0
  meas tran t_high when v(VDD18)=1.5 rise=1 td=$&t_low
  if t_high > 0
    let below_1v5_us = 1e6*(t_high - t_low)
  end
end

* take-back and re-release
let en_takebacks = mean((en[1,n-1] lt en[0,n-2]) * after) * (n-1)
let rst_takebacks = mean((rst[1,n-1] lt rst[0,n-2]) * after) * (n-1)
let en_rereleases = mean((en[1,n-1] gt en[0,n-2]) * after) * (n-1)
let rst_rereleases = mean((rst[1,n-1] gt rst[0,n-2]) * after) * (n-1)
meas tran t_en_back when enhalf=0 fall=1 td=$&tdip
if t_en_back > 0
  if t_low > 0
    let takeback_delay_us = 1e6*(t_en_back - t_low)
  end
  meas tran t_en_again when enhalf=0 rise=1 td=$&t_en_back
  meas tran t_rst_again when v(RST_N)=0.9 rise=1 td=$&t_en_back
  if t_en_again > 0
    meas tran rerelease_vdd18_v find v(VDD18) at=$&t_en_again
    let rerelease_after_dip_us = 1e6*(t_en_again - tback)
  end
end
meas tran t_rst_back when rsthalf=0 fall=1 td=$&tdip
if t_rst_back > 0
  meas tran takeback_vdd18_v find v(VDD18) at=$&t_rst_back
  meas tran takeback_vdc_v find v(VDC) at=$&t_rst_back
end

* last 20 carrier cycles, from a rising zero crossing of the coil voltage,
* which falls between the pulses of the two switches
let vcoil = v(AC1) - v(AC2)
let tcount = tend - 21.5*period
meas tran t_zero when vcoil=0 rise=1 td=$&tcount
meas tran vdc_end_v avg v(VDC) from=$&t_zero to=$&tend
let g1 = v(xrect.G1) gt 0.5*v(VDC)
let g2 = v(xrect.G2) gt 0.5*v(VDC)
let g1rise = g1[1,n-1] gt g1[0,n-2]
let g2rise = g2[1,n-1] gt g2[0,n-2]
let single_pulse_cycles = 0
let gate1_pulses = 0
let gate2_pulses = 0
let k = 0
while k < 20
  let tbegin = t_zero + k*period
  let inside = (tk ge tbegin) * (tk lt tbegin + period)
  let pulses1 = mean(g1rise*inside) * (n-1)
  let pulses2 = mean(g2rise*inside) * (n-1)
  let gate1_pulses = gate1_pulses + pulses1
  let gate2_pulses = gate2_pulses + pulses2
  let single_pulse_cycles = single_pulse_cycles + (abs(pulses1 - 1) lt 0.5) * (abs(pulses2 - 1) lt 0.5)
  let k = k + 1
end

print first_release_cycles vdd18_before_v vdd18_min_v vdc_min_v below_1v5_us
print en_takebacks rst_takebacks en_rereleases rst_rereleases takeback_delay_us
print takeback_vdd18_v takeback_vdc_v rerelease_vdd18_v rerelease_after_dip_us vdc_end_v
print single_pulse_cycles gate1_pulses gate2_pulses
.endc

.end
