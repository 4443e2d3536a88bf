comparator bench
* ----------------------------------------------------------------------------
* comparator.sp    thresholds, delays, currents and oxide stress
* ----------------------------------------------------------------------------

.include ../netlist/comparator_pair.spice

* Gear integration, because the trapezoidal rule rings on the output edges
.option method=gear

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

VDC     VDC    0      {vdd}
VMDC    VDC    VDCP   0

* VDD18 from the LDO, released and discharged as power_control does
VSUP    SUP    0      1.8
XMPASS  VDD18  PASSG  SUP    SUP    sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=31.9 as=31.9 pd=217 ps=217
XMDIS   VDD18  DISG   0      0      sky130_fd_pr__nfet_g5v0d10v5 w=10  l=0.5 nf=1  ad=2.9  as=2.9  pd=20.6 ps=20.6
C18     VDD18  0      200p
VMDD    VDD18  VDDP   0
*      pass off and discharge on from 20599 ns
VPASS   PASSG  0      PWL(0 0  20599.2n 0  20600.2n {vdd})
VDIS    DISG   0      PWL(0 0  20604.2n 0  20605.2n {vdd})

* IBC through a thick NMOS mirror like the bias block
* IBC of the bias block at each corner, keyed on the supply: 8.3 uA at
* ss_cold (3.0 V), 10 uA at tt and 13.4 uA at ff_hot (3.6 V)
IREF    VDC    NBD    {vdd < 3.15 ? 8.3u : (vdd > 3.45 ? 13.4u : 10u)}
XMBD    NBD    NBD    0      0      sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBO    IBC    NBD    0      0      sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

* lead rail, shunt follower of the bias block
VLS     LSRC   0      0.7
RLEAD   LSRC   VLEAD  1k
CLEAD   VLEAD  0      2p

* enable from power_control, VDC level
VEN     ENS    0      PWL(0 {vdd}  20399.2n {vdd}  20400.2n 0)
REN     ENS    EN_HV  1k

* ----------------------------------------------------------------------------
* Switch node
* ----------------------------------------------------------------------------

*      fall sweep, code n from 0 ns + (n-1) x 780 ns, 0.25 mV/ns upward
*      rise without lead at codes 1 and 8, with lead at 8 and 1, 10 mV/ns
*      tank edge at 0.4 V/ns, conduction, current zero at 5 mV/ns
*      VDC + 0.5 V, then -0.75 V, both through 5 ohm
*      disabled, then VDD18 discharged, node swinging
VAC     ACS    0      PWL(0n -0.12 40n -0.12 760n 0.06 775n 0.06 780n -0.12 820n -0.12
+                     1540n 0.06 1555n 0.06 1560n -0.12 1600n -0.12 2320n 0.06 2335n 0.06
+                     2340n -0.12 2380n -0.12 3100n 0.06 3115n 0.06 3120n -0.12 3160n -0.12
+                     3880n 0.06 3895n 0.06 3900n -0.12 3940n -0.12 4660n 0.06 4675n 0.06
+                     4680n -0.12 4720n -0.12 5440n 0.06 5455n 0.06 5460n -0.12 5500n -0.12
+                     6220n 0.06 6235n 0.06 6240n -0.12 6280n -0.12 7000n 0.06 7015n 0.06
+                     7020n -0.12 7060n -0.12 7780n 0.06 7795n 0.06 7800n -0.12 7840n -0.12
+                     8560n 0.06 8575n 0.06 8580n -0.12 8620n -0.12 9340n 0.06 9355n 0.06
+                     9360n -0.12 9400n -0.12 10120n 0.06 10135n 0.06 10140n -0.12 10180n -0.12
+                     10900n 0.06 10915n 0.06 10920n -0.12 10960n -0.12 11680n 0.06 11695n 0.06
+                     11700n -0.12 11740n -0.12 12460n 0.06 12475n 0.06 12480n -0.12 12520n -0.12
+                     13240n 0.06 13255n 0.06 13260n -0.12 13300n -0.12 14020n 0.06 14035n 0.06
+                     14040n -0.12 14080n -0.12 14800n 0.06 14815n 0.06 14820n -0.12 14860n -0.12
+                     15580n 0.06 15595n 0.06 15600n -0.12 15640n -0.12 16360n 0.06 16375n 0.06
+                     16380n -0.12 16420n -0.12 17140n 0.06 17155n 0.06 17160n -0.12 17200n -0.12
+                     17920n 0.06 17935n 0.06 17940n -0.12 17980n -0.12 18700n 0.06 18715n 0.06
+                     18720n 1 18820n 1 18990n -0.7 19010n 1 19120n 1 19290n -0.7
+                     19310n 1.7 19420n 1.7 19590n 0 19610n 1.7 19720n 1.7 19890n 0
+                     19910n 2 20020n 2 20025.2n -0.06 20055.2n -0.06 20079.2n 0.06 20089.2n {vdd+0.5}
+                     20179.2n {vdd+0.5} 20189.2n -0.75 20289.2n -0.75 20299.2n 1 20379.2n 1 20449.2n 1
+                     20459.2n -0.75 20509.2n -0.75 20519.2n {vdd+0.5} 20569.2n {vdd+0.5} 20579.2n 1 20899.2n 1
+                     20909.2n -0.75 21009.2n -0.75 21019.2n {vdd+0.5} 21129.2n {vdd+0.5} 21139.2n 1 21149.2n -0.75
+                     21249.2n -0.75 21259.2n {vdd+0.5} 21369.2n {vdd+0.5} 21379.2n 1)
RAC     ACS    AC     5

* ----------------------------------------------------------------------------
* Codes and lead, VDD18-level logic
* ----------------------------------------------------------------------------

VFC1    FC1    0      PWL(0n 0 781n 0 781.2n 1.8 20599.2n 1.8 20599.4n 0)
VFC2    FC2    0      PWL(0n 0 1561n 0 1561.2n 1.8 20599.2n 1.8 20599.4n 0)
VFC3    FC3    0      PWL(0n 0 2341n 0 2341.2n 1.8 20599.2n 1.8 20599.4n 0)
VFC4    FC4    0      PWL(0n 0 3121n 0 3121.2n 1.8 20599.2n 1.8 20599.4n 0)
VFC5    FC5    0      PWL(0n 0 3901n 0 3901.2n 1.8 20599.2n 1.8 20599.4n 0)
VFC6    FC6    0      PWL(0n 0 4681n 0 4681.2n 1.8 20599.2n 1.8 20599.4n 0)
VFC7    FC7    0      PWL(0n 0 5461n 0 5461.2n 1.8 20599.2n 1.8 20599.4n 0)
VFC8    FC8    0      PWL(0n 0 6241n 0 6241.2n 1.8 20599.2n 1.8 20599.4n 0)
VFC9    FC9    0      PWL(0n 0 7021n 0 7021.2n 1.8 20599.2n 1.8 20599.4n 0)
VFC10   FC10   0      PWL(0n 0 7801n 0 7801.2n 1.8 20599.2n 1.8 20599.4n 0)
VFC11   FC11   0      PWL(0n 0 8581n 0 8581.2n 1.8 20599.2n 1.8 20599.4n 0)
VFC12   FC12   0      PWL(0n 0 9361n 0 9361.2n 1.8 18721n 1.8 18721.2n 0 20599.2n 0
+                     20599.4n 0)
VFC13   FC13   0      PWL(0n 0 10141n 0 10141.2n 1.8 18721n 1.8 18721.2n 0 20599.2n 0
+                     20599.4n 0)
VFC14   FC14   0      PWL(0n 0 10921n 0 10921.2n 1.8 18721n 1.8 18721.2n 0 20599.2n 0
+                     20599.4n 0)
VFC15   FC15   0      PWL(0n 0 11701n 0 11701.2n 1.8 18721n 1.8 18721.2n 0 20599.2n 0
+                     20599.4n 0)
VFC16   FC16   0      PWL(0n 0 12481n 0 12481.2n 1.8 18721n 1.8 18721.2n 0 20599.2n 0
+                     20599.4n 0)
VFC17   FC17   0      PWL(0n 0 13261n 0 13261.2n 1.8 18721n 1.8 18721.2n 0 20599.2n 0
+                     20599.4n 0)
VFC18   FC18   0      PWL(0n 0 14041n 0 14041.2n 1.8 18721n 1.8 18721.2n 0 20599.2n 0
+                     20599.4n 0)
VFC19   FC19   0      PWL(0n 0 14821n 0 14821.2n 1.8 18721n 1.8 18721.2n 0 20599.2n 0
+                     20599.4n 0)
VFC20   FC20   0      PWL(0n 0 15601n 0 15601.2n 1.8 18721n 1.8 18721.2n 0 20599.2n 0
+                     20599.4n 0)
VFC21   FC21   0      PWL(0n 0 16381n 0 16381.2n 1.8 18721n 1.8 18721.2n 0 20599.2n 0
+                     20599.4n 0)
VFC22   FC22   0      PWL(0n 0 17161n 0 17161.2n 1.8 18721n 1.8 18721.2n 0 20599.2n 0
+                     20599.4n 0)
VFC23   FC23   0      PWL(0n 0 17941n 0 17941.2n 1.8 18721n 1.8 18721.2n 0 20599.2n 0
+                     20599.4n 0)

VRC1    RC1    0      PWL(0n 0 19020n 0 19020.2n 1.8 19620n 1.8 19620.2n 0 19920n 0
+                     19920.2n 1.8 20599.2n 1.8 20599.4n 0)
VRC2    RC2    0      PWL(0n 0 19020n 0 19020.2n 1.8 19620n 1.8 19620.2n 0 19920n 0
+                     19920.2n 1.8 20599.2n 1.8 20599.4n 0)
VRC3    RC3    0      PWL(0n 0 19020n 0 19020.2n 1.8 19620n 1.8 19620.2n 0 19920n 0
+                     19920.2n 1.8 20599.2n 1.8 20599.4n 0)
VRC4    RC4    0      PWL(0n 0 19020n 0 19020.2n 1.8 19620n 1.8 19620.2n 0 19920n 0
+                     19920.2n 1.8 20599.2n 1.8 20599.4n 0)
VRC5    RC5    0      PWL(0n 0 19020n 0 19020.2n 1.8 19620n 1.8 19620.2n 0 19920n 0
+                     19920.2n 1.8 20599.2n 1.8 20599.4n 0)
VRC6    RC6    0      PWL(0n 0 19020n 0 19020.2n 1.8 19620n 1.8 19620.2n 0 19920n 0
+                     19920.2n 1.8 20599.2n 1.8 20599.4n 0)
VRC7    RC7    0      PWL(0n 0 19020n 0 19020.2n 1.8 19620n 1.8 19620.2n 0 19920n 0
+                     19920.2n 1.8 20599.2n 1.8 20599.4n 0)

VLD     LEAD   0      PWL(0n 0 19320n 0 19320.2n 1.8 20031.2n 1.8 20031.4n 0)

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------

XDUT    AC VLEAD IBC LEAD RC1 RC2 RC3 RC4 RC5 RC6 RC7
+       FC1 FC2 FC3 FC4 FC5 FC6 FC7 FC8 FC9 FC10 FC11 FC12 FC13 FC14 FC15 FC16
+       FC17 FC18 FC19 FC20 FC21 FC22 FC23 RISE FALL EN_HV VDCP VDDP 0 0 comparator_pair

* drive_logic input 5 fF plus 20 fF of wire (estimate)
CRISE   RISE   0      25f
CFALL   FALL   0      25f

.save v(AC) v(EN_HV) v(FALL) v(LEAD) v(RC1) v(RC2) v(RC3) v(RC4)
+     v(RC5) v(RC6) v(RC7) v(RISE) v(VDD18) v(VDDP) v(xdut.leadb) v(xdut.rb1)
+     v(xdut.rb2) v(xdut.rb3) v(xdut.rb4) v(xdut.rb5) v(xdut.rb6) v(xdut.rb7) v(xdut.vbn) v(xdut.vbp)
+     v(xdut.yf) v(xdut.yr) v(xdut.zf) v(xdut.zr) i(VMDD) i(VMDC)

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 0.2n 21399.2n 0 2n

* fall threshold against code, FALL going low on the rising node
meas tran fth1 find v(AC) when v(FALL)=0.9 fall=1 from=40n to=775n
meas tran fth2 find v(AC) when v(FALL)=0.9 fall=1 from=820n to=1555n
meas tran fth3 find v(AC) when v(FALL)=0.9 fall=1 from=1600n to=2335n
meas tran fth4 find v(AC) when v(FALL)=0.9 fall=1 from=2380n to=3115n
meas tran fth5 find v(AC) when v(FALL)=0.9 fall=1 from=3160n to=3895n
meas tran fth6 find v(AC) when v(FALL)=0.9 fall=1 from=3940n to=4675n
meas tran fth7 find v(AC) when v(FALL)=0.9 fall=1 from=4720n to=5455n
meas tran fth8 find v(AC) when v(FALL)=0.9 fall=1 from=5500n to=6235n
meas tran fth9 find v(AC) when v(FALL)=0.9 fall=1 from=6280n to=7015n
meas tran fth10 find v(AC) when v(FALL)=0.9 fall=1 from=7060n to=7795n
meas tran fth11 find v(AC) when v(FALL)=0.9 fall=1 from=7840n to=8575n
meas tran fth12 find v(AC) when v(FALL)=0.9 fall=1 from=8620n to=9355n
meas tran fth13 find v(AC) when v(FALL)=0.9 fall=1 from=9400n to=10135n
meas tran fth14 find v(AC) when v(FALL)=0.9 fall=1 from=10180n to=10915n
meas tran fth15 find v(AC) when v(FALL)=0.9 fall=1 from=10960n to=11695n
meas tran fth16 find v(AC) when v(FALL)=0.9 fall=1 from=11740n to=12475n
meas tran fth17 find v(AC) when v(FALL)=0.9 fall=1 from=12520n to=13255n
meas tran fth18 find v(AC) when v(FALL)=0.9 fall=1 from=13300n to=14035n
meas tran fth19 find v(AC) when v(FALL)=0.9 fall=1 from=14080n to=14815n
meas tran fth20 find v(AC) when v(FALL)=0.9 fall=1 from=14860n to=15595n
meas tran fth21 find v(AC) when v(FALL)=0.9 fall=1 from=15640n to=16375n
meas tran fth22 find v(AC) when v(FALL)=0.9 fall=1 from=16420n to=17155n
meas tran fth23 find v(AC) when v(FALL)=0.9 fall=1 from=17200n to=17935n
meas tran fth24 find v(AC) when v(FALL)=0.9 fall=1 from=17980n to=18715n
let fth = vector(24)
let fth[0] = fth1
let fth[1] = fth2
let fth[2] = fth3
let fth[3] = fth4
let fth[4] = fth5
let fth[5] = fth6
let fth[6] = fth7
let fth[7] = fth8
let fth[8] = fth9
let fth[9] = fth10
let fth[10] = fth11
let fth[11] = fth12
let fth[12] = fth13
let fth[13] = fth14
let fth[14] = fth15
let fth[15] = fth16
let fth[16] = fth17
let fth[17] = fth18
let fth[18] = fth19
let fth[19] = fth20
let fth[20] = fth21
let fth[21] = fth22
let fth[22] = fth23
let fth[23] = fth24
let fall_vth_n1_mv = 1000 * fth1
let fall_vth_n2_mv = 1000 * fth2
let fall_vth_n3_mv = 1000 * fth3
let fall_vth_n4_mv = 1000 * fth4
let fall_vth_n5_mv = 1000 * fth5
let fall_vth_n6_mv = 1000 * fth6
let fall_vth_n7_mv = 1000 * fth7
let fall_vth_n8_mv = 1000 * fth8
let fall_vth_n9_mv = 1000 * fth9
let fall_vth_n10_mv = 1000 * fth10
let fall_vth_n11_mv = 1000 * fth11
let fall_vth_n12_mv = 1000 * fth12
let fall_vth_n13_mv = 1000 * fth13
let fall_vth_n14_mv = 1000 * fth14
let fall_vth_n15_mv = 1000 * fth15
let fall_vth_n16_mv = 1000 * fth16
let fall_vth_n17_mv = 1000 * fth17
let fall_vth_n18_mv = 1000 * fth18
let fall_vth_n19_mv = 1000 * fth19
let fall_vth_n20_mv = 1000 * fth20
let fall_vth_n21_mv = 1000 * fth21
let fall_vth_n22_mv = 1000 * fth22
let fall_vth_n23_mv = 1000 * fth23
let fall_vth_n24_mv = 1000 * fth24
print fall_vth_n1_mv fall_vth_n2_mv fall_vth_n3_mv fall_vth_n4_mv fall_vth_n5_mv fall_vth_n6_mv fall_vth_n7_mv fall_vth_n8_mv fall_vth_n9_mv fall_vth_n10_mv fall_vth_n11_mv fall_vth_n12_mv
print fall_vth_n13_mv fall_vth_n14_mv fall_vth_n15_mv fall_vth_n16_mv fall_vth_n17_mv fall_vth_n18_mv fall_vth_n19_mv fall_vth_n20_mv fall_vth_n21_mv fall_vth_n22_mv fall_vth_n23_mv fall_vth_n24_mv

* settling band of the fall threshold, -30 to -5 mV
let band_lo = -0.030
let band_hi = -0.005
let fall_step_max_mv = 0
let fall_codes_below_band = 0
let fall_codes_above_band = 0
let k = 0
while k < 24
  if fth[k] < band_lo
    let fall_codes_below_band = fall_codes_below_band + 1
  end
  if fth[k] > band_hi
    let fall_codes_above_band = fall_codes_above_band + 1
  end
  if k < 23
    let lower = fth[k]
    let upper = fth[k+1]
    if upper < lower
      let lower = fth[k+1]
      let upper = fth[k]
    end
    if upper >= band_lo
      if lower <= band_hi
        if 1000 * (upper - lower) > fall_step_max_mv
          let fall_step_max_mv = 1000 * (upper - lower)
        end
      end
    end
  end
  let k = k + 1
end
let fall_vth_min_mv = 1000 * vecmin(fth)
let fall_vth_max_mv = 1000 * vecmax(fth)
print fall_step_max_mv fall_codes_below_band fall_codes_above_band fall_vth_min_mv fall_vth_max_mv

* rise threshold, RISE going high on the falling node
meas tran rth1 find v(AC) when v(RISE)=0.9 rise=1 from=18820n to=18990n
meas tran rth8 find v(AC) when v(RISE)=0.9 rise=1 from=19120n to=19290n
meas tran rlth8 find v(AC) when v(RISE)=0.9 rise=1 from=19420n to=19590n
meas tran rlth1 find v(AC) when v(RISE)=0.9 rise=1 from=19720n to=19890n
let rise_min_mv = 1000 * rth1
let rise_max_mv = 1000 * rth8
let rise_lead_min_mv = 1000 * rlth1
let rise_lead_max_mv = 1000 * rlth8
print rise_min_mv rise_max_mv rise_lead_min_mv rise_lead_max_mv

* delays from the static thresholds, rise at lead code 8 and fall at code 12
meas tran trin when v(AC)=rlth8 fall=1 from=20020n to=20055.2n
meas tran trout when v(RISE)=0.9 rise=1 from=20020n to=20055.2n
meas tran tfin when v(AC)=fth12 rise=1 from=20055.2n to=20099.2n
meas tran tfout when v(FALL)=0.9 fall=1 from=20055.2n to=20099.2n
let rise_delay_ns = 1e9 * (trout - trin)
let fall_delay_ns = 1e9 * (tfout - tfin)
print rise_delay_ns fall_delay_ns

* supply currents, idle and with the node on its junction
meas tran idd18 avg i(VMDD) from=20319.2n to=20379.2n
meas tran iddvdc avg i(VMDC) from=20319.2n to=20379.2n
meas tran idd18j max i(VMDD) from=20209.2n to=20289.2n
meas tran iddvdcj max i(VMDC) from=20209.2n to=20289.2n
let idd18_ua = 1e6 * idd18
let iddvdc_ua = 1e6 * iddvdc
let vdd18_peak_ma = 1e3 * idd18j
let iddvdc_junction_ma = 1e3 * iddvdcj
print idd18_ua iddvdc_ua vdd18_peak_ma iddvdc_junction_ma

* disabled: outputs low, VDD18 not pulled below VSS
meas tran risedis max v(RISE) from=20419.2n to=21379.2n
meas tran falldis max v(FALL) from=20419.2n to=21379.2n
meas tran vdd18off min v(VDD18) from=20849.2n to=21379.2n
meas tran idd18off max i(VMDD) from=20849.2n to=21379.2n
meas tran idd18offneg min i(VMDD) from=20849.2n to=21379.2n
meas tran idd18dis avg i(VMDD) from=20449.2n to=20589.2n
let disabled_idd18_ua = 1e6 * idd18dis
let disabled_output_max_v = risedis
if falldis > risedis
  let disabled_output_max_v = falldis
end
let off_vdd18_min_mv = 1000 * vdd18off
let off_idd18_max_ua = 1e6 * idd18off
let off_idd18_min_ua = 1e6 * idd18offneg
print disabled_output_max_v disabled_idd18_ua off_vdd18_min_mv off_idd18_max_ua off_idd18_min_ua

* largest voltage across any 1.8 V device over the whole run
let worst_thin_v = 0
let across = vecmax(abs(0 - v(xdut.vbn)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far 0 xdut.vbn
end
let across = vecmax(abs(v(xdut.vbn) - v(xdut.vbp)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far xdut.vbn xdut.vbp
end
let across = vecmax(abs(0 - v(xdut.vbp)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far 0 xdut.vbp
end
let across = vecmax(abs(v(VDDP) - v(xdut.vbp)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far VDDP xdut.vbp
end
let across = vecmax(abs(v(xdut.vbp) - v(xdut.yf)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far xdut.vbp xdut.yf
end
let across = vecmax(abs(v(xdut.vbn) - v(xdut.yf)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far xdut.vbn xdut.yf
end
let across = vecmax(abs(v(VDDP) - v(xdut.vbn)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far VDDP xdut.vbn
end
let across = vecmax(abs(v(VDDP) - v(xdut.yf)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far VDDP xdut.yf
end
let across = vecmax(abs(v(xdut.yf) - v(xdut.zf)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far xdut.yf xdut.zf
end
let across = vecmax(abs(0 - v(xdut.zf)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far 0 xdut.zf
end
let across = vecmax(abs(0 - v(xdut.yf)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far 0 xdut.yf
end
let across = vecmax(abs(v(VDDP) - v(xdut.zf)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far VDDP xdut.zf
end
let across = vecmax(abs(v(FALL) - v(xdut.zf)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far FALL xdut.zf
end
let across = vecmax(abs(0 - v(FALL)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far 0 FALL
end
let across = vecmax(abs(v(FALL) - v(VDDP)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far FALL VDDP
end
let across = vecmax(abs(v(LEAD) - v(xdut.leadb)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far LEAD xdut.leadb
end
let across = vecmax(abs(0 - v(xdut.leadb)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far 0 xdut.leadb
end
let across = vecmax(abs(0 - v(LEAD)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far 0 LEAD
end
let across = vecmax(abs(v(VDDP) - v(xdut.leadb)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far VDDP xdut.leadb
end
let across = vecmax(abs(v(LEAD) - v(VDDP)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far LEAD VDDP
end
let across = vecmax(abs(v(RC1) - v(xdut.rb1)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far RC1 xdut.rb1
end
let across = vecmax(abs(0 - v(xdut.rb1)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far 0 xdut.rb1
end
let across = vecmax(abs(0 - v(RC1)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far 0 RC1
end
let across = vecmax(abs(v(VDDP) - v(xdut.rb1)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far VDDP xdut.rb1
end
let across = vecmax(abs(v(RC1) - v(VDDP)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far RC1 VDDP
end
let across = vecmax(abs(v(RC2) - v(xdut.rb2)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far RC2 xdut.rb2
end
let across = vecmax(abs(0 - v(xdut.rb2)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far 0 xdut.rb2
end
let across = vecmax(abs(0 - v(RC2)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far 0 RC2
end
let across = vecmax(abs(v(VDDP) - v(xdut.rb2)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far VDDP xdut.rb2
end
let across = vecmax(abs(v(RC2) - v(VDDP)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far RC2 VDDP
end
let across = vecmax(abs(v(RC3) - v(xdut.rb3)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far RC3 xdut.rb3
end
let across = vecmax(abs(0 - v(xdut.rb3)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far 0 xdut.rb3
end
let across = vecmax(abs(0 - v(RC3)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far 0 RC3
end
let across = vecmax(abs(v(VDDP) - v(xdut.rb3)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far VDDP xdut.rb3
end
let across = vecmax(abs(v(RC3) - v(VDDP)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far RC3 VDDP
end
let across = vecmax(abs(v(RC4) - v(xdut.rb4)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far RC4 xdut.rb4
end
let across = vecmax(abs(0 - v(xdut.rb4)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far 0 xdut.rb4
end
let across = vecmax(abs(0 - v(RC4)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far 0 RC4
end
let across = vecmax(abs(v(VDDP) - v(xdut.rb4)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far VDDP xdut.rb4
end
let across = vecmax(abs(v(RC4) - v(VDDP)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far RC4 VDDP
end
let across = vecmax(abs(v(RC5) - v(xdut.rb5)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far RC5 xdut.rb5
end
let across = vecmax(abs(0 - v(xdut.rb5)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far 0 xdut.rb5
end
let across = vecmax(abs(0 - v(RC5)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far 0 RC5
end
let across = vecmax(abs(v(VDDP) - v(xdut.rb5)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far VDDP xdut.rb5
end
let across = vecmax(abs(v(RC5) - v(VDDP)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far RC5 VDDP
end
let across = vecmax(abs(v(RC6) - v(xdut.rb6)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far RC6 xdut.rb6
end
let across = vecmax(abs(0 - v(xdut.rb6)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far 0 xdut.rb6
end
let across = vecmax(abs(0 - v(RC6)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far 0 RC6
end
let across = vecmax(abs(v(VDDP) - v(xdut.rb6)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far VDDP xdut.rb6
end
let across = vecmax(abs(v(RC6) - v(VDDP)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far RC6 VDDP
end
let across = vecmax(abs(v(RC7) - v(xdut.rb7)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far RC7 xdut.rb7
end
let across = vecmax(abs(0 - v(xdut.rb7)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far 0 xdut.rb7
end
let across = vecmax(abs(0 - v(RC7)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far 0 RC7
end
let across = vecmax(abs(v(VDDP) - v(xdut.rb7)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far VDDP xdut.rb7
end
let across = vecmax(abs(v(RC7) - v(VDDP)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far RC7 VDDP
end
let across = vecmax(abs(v(xdut.vbp) - v(xdut.yr)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far xdut.vbp xdut.yr
end
let across = vecmax(abs(v(VDDP) - v(xdut.yr)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far VDDP xdut.yr
end
let across = vecmax(abs(v(xdut.yr) - v(xdut.zr)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far xdut.yr xdut.zr
end
let across = vecmax(abs(0 - v(xdut.zr)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far 0 xdut.zr
end
let across = vecmax(abs(0 - v(xdut.yr)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far 0 xdut.yr
end
let across = vecmax(abs(v(VDDP) - v(xdut.zr)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far VDDP xdut.zr
end
let across = vecmax(abs(v(RISE) - v(xdut.zr)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far RISE xdut.zr
end
let across = vecmax(abs(0 - v(RISE)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far 0 RISE
end
let across = vecmax(abs(v(RISE) - v(VDDP)))
if across > worst_thin_v
  let worst_thin_v = across
  echo worst so far RISE VDDP
end
print worst_thin_v
.endc

.end
