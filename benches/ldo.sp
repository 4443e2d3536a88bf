ldo bench
* ----------------------------------------------------------------------------
* ldo.sp    loop gain, VDD18 accuracy and load step
* ----------------------------------------------------------------------------

.include ../netlist/bias.spice
.include ../netlist/ldo.spice
.include ../netlist/power_control.spice
.include ../netlist/comparator_pair.spice

.param iload=5e-5

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VSUP   SUP    0      {vdd}
RSUP   SUP    VDC    1
VIL    VDC    VDCL   0

* PD held low, so the AC operating point is the running one
VPD    PDSRC  0      0
RPD    PDSRC  PD     1k

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

XPC    PD VDC VDD18 VREF IBP 0 ENB EN_HV RST_N                      power_control
XBIAS  VDC ENB VDC 0 0 0 VREF VLEAD IBC1 IBC2 IBL IBP               bias
XLDO   VDCL VREF IBL ENB VOUT 0                                     ldo
VO     VOUT   VDD18  0

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* Both comparator pairs idle, with their switch nodes high, which is their
* lightest draw on VDD18
RAC    VDC    AC     1k
XCMP1  AC VLEAD IBC1 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RISE1 FALL1 VDD18 0 comparator_pair
XCMP2  AC VLEAD IBC2 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RISE2 FALL2 VDD18 0 comparator_pair
CRISE1 RISE1  0      25f
CFALL1 FALL1  0      25f
CRISE2 RISE2  0      25f
CFALL2 FALL2  0      25f

* external load, stepped by 0.45 mA with 5 ns edges
ILOAD  VDD18  0      {iload}
ISTEP  VDD18  0      PULSE(0 0.45m 10u 5n 5n 3u 100u)

* loop-gain probe, an AC current into VDD18 and a kill capacitor on the divider tap
IINJ   0      VDD18  DC 0 AC 1
CKILL  XLDO.FB 0     1e-18

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.tran 2n 16u 0 10n
.save v(VDD18) v(VREF) i(VIL) i(VO)

* The cell has no port at the divider tap, so the loop cannot be opened there
* from the deck. The loop gain follows instead from the output impedance with
* the loop closed and with the tap held at AC ground by CKILL, as
* T = Zdead/Zclosed - 1. The divider keeps loading the amplifier input this way,
* and the margin reads lower than with an L/C break at the tap.
* iq_ua counts the amplifier, its bias diode and the 10 uA divider.
.control
run
meas tran vavg avg v(VDD18) from=6u to=9.9u
meas tran vmax max v(VDD18) from=9.9u to=16u
meas tran vmin min v(VDD18) from=9.9u to=16u
meas tran vrefavg avg v(VREF) from=6u to=9.9u
meas tran ivdc avg i(VIL) from=6u to=9.9u
meas tran iout avg i(VO) from=6u to=9.9u
let vdd18_error_pct = 100*abs(vavg-1.8)/1.8
let step_pp_mv = 1e3*(vmax-vmin)
let iq_ua = 1e6*(ivdc-iout)
let vref_v = vrefavg
print vdd18_error_pct step_pp_mv iq_ua vref_v

ac dec 40 1k 1g
let zclosed = v(VDD18)
alter CKILL 1
ac dec 40 1k 1g
let zdead = v(VDD18)
let loop = zdead/ac1.zclosed - 1
let loopmag = mag(loop)
let loopph = 180/pi*cph(loop)
meas ac fugf when loopmag=1 fall=1
meas ac phugf find loopph at=fugf
let ugf_mhz = fugf/1e6
let phase_margin_deg = 180 + phugf
print ugf_mhz phase_margin_deg
.endc

.end
