fall_reach bench
* ----------------------------------------------------------------------------
* fall_reach.sp    fall decision after the node leaves its junction
* ----------------------------------------------------------------------------

.include ../netlist/comparator_pair.spice

* Gear integration, because the trapezoidal rule rings on the output edges
.option method=gear

.param fcode  = 24
.param period = {1 / 13.56e6}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

VDC     VDC    0      {vdd}

* VDD18 from a pass device onto 200 pF, as the LDO gives it
VSUP    SUP    0      1.8
XMPASS  VDD18  0      SUP    SUP    sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=31.9 as=31.9 pd=217 ps=217
C18     VDD18  0      200p

* IBC of the bias block at each corner, keyed on the supply as in the
* comparator testbench
IREF    VDC    NBD    {vdd < 3.15 ? 8.3u : (vdd > 3.45 ? 13.4u : 10u)}
XMBD    NBD    NBD    0      0      sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBO    IBC    NBD    0      0      sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

VLS     LSRC   0      0.7
RLEAD   LSRC   VLEAD  1k
CLEAD   VLEAD  0      2p

VEN     ENS    0      {vdd}
REN     ENS    EN_HV  1k

* ----------------------------------------------------------------------------
* Switch node, two carrier cycles
* ----------------------------------------------------------------------------

* Each cycle the node falls through VSS onto its drain junction (-0.66 V),
* the switch takes it to -80 mV, and the decaying current ramps it to +60 mV
* at 7 mV/ns before it rises to VDC. The second cycle is the one measured.
VAC     ACS    0      PWL(0 1 20n 1 23n -0.66 24n -0.66 24.5n -0.08 44.5n 0.06
+                     46n {vdd} {20n + period - 5n} {vdd} {20n + period} 1
+                     {23n + period} -0.66 {24n + period} -0.66 {24.5n + period} -0.08
+                     {44.5n + period} 0.06 {46n + period} {vdd} {20n + 2 * period} {vdd})
RAC     ACS    AC     5

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------

* fall code fcode: lines FC1 to FC(fcode - 1) high, rise code 1, lead off
VFC1    FC1    0      {fcode > 1  ? 1.8 : 0}
VFC2    FC2    0      {fcode > 2  ? 1.8 : 0}
VFC3    FC3    0      {fcode > 3  ? 1.8 : 0}
VFC4    FC4    0      {fcode > 4  ? 1.8 : 0}
VFC5    FC5    0      {fcode > 5  ? 1.8 : 0}
VFC6    FC6    0      {fcode > 6  ? 1.8 : 0}
VFC7    FC7    0      {fcode > 7  ? 1.8 : 0}
VFC8    FC8    0      {fcode > 8  ? 1.8 : 0}
VFC9    FC9    0      {fcode > 9  ? 1.8 : 0}
VFC10   FC10   0      {fcode > 10 ? 1.8 : 0}
VFC11   FC11   0      {fcode > 11 ? 1.8 : 0}
VFC12   FC12   0      {fcode > 12 ? 1.8 : 0}
VFC13   FC13   0      {fcode > 13 ? 1.8 : 0}
VFC14   FC14   0      {fcode > 14 ? 1.8 : 0}
VFC15   FC15   0      {fcode > 15 ? 1.8 : 0}
VFC16   FC16   0      {fcode > 16 ? 1.8 : 0}
VFC17   FC17   0      {fcode > 17 ? 1.8 : 0}
VFC18   FC18   0      {fcode > 18 ? 1.8 : 0}
VFC19   FC19   0      {fcode > 19 ? 1.8 : 0}
VFC20   FC20   0      {fcode > 20 ? 1.8 : 0}
VFC21   FC21   0      {fcode > 21 ? 1.8 : 0}
VFC22   FC22   0      {fcode > 22 ? 1.8 : 0}
VFC23   FC23   0      {fcode > 23 ? 1.8 : 0}

XDUT    AC VLEAD IBC 0 0 0 0 0 0 0 0
+       FC1 FC2 FC3 FC4 FC5 FC6 FC7 FC8 FC9 FC10 FC11 FC12 FC13 FC14 FC15 FC16
+       FC17 FC18 FC19 FC20 FC21 FC22 FC23 RISE FALL EN_HV VDC VDD18 0 0 comparator_pair

CRISE   RISE   0      25f
CFALL   FALL   0      25f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.save v(AC) v(FALL) v(xdut.vcl)
.tran 0.02n {20n + 2 * period} 0 0.05n

.control
run

* Node voltage at which FALL goes inactive in the second cycle, printed only
* when the edge is found, so a missing edge leaves the figure unmeasured
meas tran t_fall when v(FALL)=0.9 fall=1 from=98.25n
if length(t_fall) > 0
  meas tran v_fall find v(AC) at=t_fall
  let fall_at_mv = 1000 * v_fall
  print fall_at_mv
else
  echo "no FALL edge in the second cycle"
end

* Lowest clamp gate in the second cycle
meas tran vcl_min_v min v(xdut.vcl) from=93.75n
print vcl_min_v
.endc

.end
