comparator bench
* ----------------------------------------------------------------------------
* comparator.sp    thresholds against code, delays and supply current
* ----------------------------------------------------------------------------

.include ../netlist/comparator_pair.spice

.param fn   = 12
.param rn   = 8
.param high = 1.8

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

VSUP    SUP    0      1.8
RSUP    SUP    VDD18  2
IIBC    IBC    0      10u
VLS     LSRC   0      0.7
RLEAD   LSRC   VLEAD  1k
CLEAD   VLEAD  0      2p

* ----------------------------------------------------------------------------
* Switch node and lead
* ----------------------------------------------------------------------------

* AC segments (ns)
*   50     falls to -0.25 V, fall array held active
*   250    rises at 0.5 mV/ns, fall threshold
*   1000   falls at 1.5 mV/ns with LEAD low, rise threshold
*   2500   falls at 1.5 mV/ns with LEAD high, rise threshold with lead
*   4000   falls at 0.4 V/ns to -80 mV, rise delay
*   4040   rises at 5 mV/ns, fall delay
VAC     ACSRC  0      PWL(0 1.5  50n 1.5  54.375n -0.25  250n -0.25  950n 0.1
+                         960n 1.5  1000n 1.5  2400n -0.6
+                         2410n 1.5  2500n 1.5  3900n -0.6
+                         3910n 1.5  4000n 1.5  4003.95n -0.08  4040n -0.08
+                         4076n 0.1  4080n 1.5)
RAC     ACSRC  AC     50

* LEAD is removed 6 ns after the rise edge, as drive_logic does at turn-on
VLEAD   LEAD   0      PWL(0 0  2420n 0  2420.2n 1.8  4010n 1.8  4010.2n 0)

* ----------------------------------------------------------------------------
* Codes, n = 1 + lines high
* ----------------------------------------------------------------------------

VFC1    FC1    0      {(fn > 1)  ? high : 0}
VFC2    FC2    0      {(fn > 2)  ? high : 0}
VFC3    FC3    0      {(fn > 3)  ? high : 0}
VFC4    FC4    0      {(fn > 4)  ? high : 0}
VFC5    FC5    0      {(fn > 5)  ? high : 0}
VFC6    FC6    0      {(fn > 6)  ? high : 0}
VFC7    FC7    0      {(fn > 7)  ? high : 0}
VFC8    FC8    0      {(fn > 8)  ? high : 0}
VFC9    FC9    0      {(fn > 9)  ? high : 0}
VFC10   FC10   0      {(fn > 10) ? high : 0}
VFC11   FC11   0      {(fn > 11) ? high : 0}
VFC12   FC12   0      {(fn > 12) ? high : 0}
VFC13   FC13   0      {(fn > 13) ? high : 0}
VFC14   FC14   0      {(fn > 14) ? high : 0}
VFC15   FC15   0      {(fn > 15) ? high : 0}
VFC16   FC16   0      {(fn > 16) ? high : 0}
VFC17   FC17   0      {(fn > 17) ? high : 0}
VFC18   FC18   0      {(fn > 18) ? high : 0}
VFC19   FC19   0      {(fn > 19) ? high : 0}
VFC20   FC20   0      {(fn > 20) ? high : 0}
VFC21   FC21   0      {(fn > 21) ? high : 0}
VFC22   FC22   0      {(fn > 22) ? high : 0}
VFC23   FC23   0      {(fn > 23) ? high : 0}
VRC1    RC1    0      {(rn > 1)  ? high : 0}
VRC2    RC2    0      {(rn > 2)  ? high : 0}
VRC3    RC3    0      {(rn > 3)  ? high : 0}
VRC4    RC4    0      {(rn > 4)  ? high : 0}
VRC5    RC5    0      {(rn > 5)  ? high : 0}
VRC6    RC6    0      {(rn > 6)  ? high : 0}
VRC7    RC7    0      {(rn > 7)  ? high : 0}

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------

XDUT    AC VLEAD IBC LEAD RC1 RC2 RC3 RC4 RC5 RC6 RC7
+       FC1 FC2 FC3 FC4 FC5 FC6 FC7 FC8 FC9 FC10 FC11 FC12 FC13 FC14 FC15 FC16
+       FC17 FC18 FC19 FC20 FC21 FC22 FC23 RISE FALL VDD18 0 comparator_pair

* drive_logic input 5 fF plus 20 fF of wire (estimate)
CRISE   RISE   0      25f
CFALL   FALL   0      25f

.save v(AC) v(RISE) v(FALL) i(VSUP)

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

* Every figure of a run is measured in that run, so a failed measure prints
* nothing instead of a value left over from the run before.
.control
set num_threads=1

* lowest codes
alterparam fn = 1
alterparam rn = 1
reset
tran 0.1n 4100n 0 0.5n
meas tran fvth find v(AC) when v(FALL)=0.9 fall=1 from=250n to=950n
meas tran rvth find v(AC) when v(RISE)=0.9 rise=1 from=1000n to=2400n
meas tran rlvth find v(AC) when v(RISE)=0.9 rise=1 from=2500n to=3900n
let fall_vth_n1_mv = fvth * 1000
let rise_vth_n1_mv = rvth * 1000
let rise_lead_vth_n1_mv = rlvth * 1000
print fall_vth_n1_mv
print rise_vth_n1_mv
print rise_lead_vth_n1_mv

* middle fall code, highest rise code, delays and current
alterparam fn = 12
alterparam rn = 8
reset
tran 0.1n 4100n 0 0.5n
meas tran fvth find v(AC) when v(FALL)=0.9 fall=1 from=250n to=950n
meas tran rvth find v(AC) when v(RISE)=0.9 rise=1 from=1000n to=2400n
meas tran rlvth find v(AC) when v(RISE)=0.9 rise=1 from=2500n to=3900n
meas tran trin when v(AC)=$&rlvth fall=1 from=4000n to=4004n
meas tran trout when v(RISE)=0.9 rise=1 from=4000n to=4010n
meas tran tfin when v(AC)=$&fvth rise=1 from=4040n to=4076n
meas tran tfout when v(FALL)=0.9 fall=1 from=4040n to=4080n
meas tran isup avg i(VSUP) from=3920n to=3990n
meas tran isupon avg i(VSUP) from=4015n to=4040n
let fall_vth_n12_mv = fvth * 1000
let rise_vth_n8_mv = rvth * 1000
let rise_lead_vth_n8_mv = rlvth * 1000
let rise_delay_ns = (trout - trin) * 1e9
let fall_delay_ns = (tfout - tfin) * 1e9
let idd_ua = -isup * 1e6
let idd_conducting_ua = -isupon * 1e6
print fall_vth_n12_mv
print rise_vth_n8_mv
print rise_lead_vth_n8_mv
print rise_delay_ns
print fall_delay_ns
print idd_ua
print idd_conducting_ua

* highest fall code
alterparam fn = 24
alterparam rn = 4
reset
tran 0.1n 1000n 0 0.5n
meas tran fvth find v(AC) when v(FALL)=0.9 fall=1 from=250n to=950n
let fall_vth_n24_mv = fvth * 1000
print fall_vth_n24_mv
.endc

.end
