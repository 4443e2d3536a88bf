ldo bench
* ----------------------------------------------------------------------------
* ldo.sp    loop gain, start-up, VDD18 accuracy and load step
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

* PD is high at the start of the transient and falls at 2 us. Its DC value is
* low, so the operating point of the AC runs is the running one.
VPD    PDSRC  0      DC 0 PWL(0 {vdd} 2u {vdd} 2.005u 0)
RPD    PDSRC  PD     1k

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

XPC    PD VDC VDD18 VREF IBP 0 ENB ENL EN_HV RST_N                  power_control
XBIAS  VDC ENB VDC 0 0 0 VREF VLEAD IBC1 IBC2 IBL IBP               bias
XLDO   VDCL VREF IBL ENL VOUT 0                                     ldo
VO     VOUT   VDD18  0

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* Both comparator pairs idle, with their switch nodes high, which is their
* lightest draw on VDD18
RAC    VDC    AC     1k
XCMP1  AC VLEAD IBC1 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RISE1 FALL1 EN_HV VDC VDD18 0 0
+ comparator_pair
XCMP2  AC VLEAD IBC2 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RISE2 FALL2 EN_HV VDC VDD18 0 0
+ comparator_pair
CRISE1 RISE1  0      25f
CFALL1 FALL1  0      25f
CRISE2 RISE2  0      25f
CFALL2 FALL2  0      25f

* External load. It is off until VDD18 is up, because a current source would
* pull the discharged rail below VSS, and the start-up then sees the lightest
* load. The step adds 0.45 mA with 5 ns edges.
ILOAD  VDD18  0      DC {iload} PWL(0 0 12u 0 13u {iload})
ISTEP  VDD18  0      PULSE(0 0.45m 20u 5n 5n 3u 100u)

* loop-gain probe, an AC current into VDD18 and a kill capacitor on the divider tap
IINJ   0      VDD18  DC 0 AC 1
CKILL  XLDO.FB 0     1e-18

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* A cold DC solve can leave the release chain in its off state, so the solve
* starts near the running one. Nodesets inside the bias core made Newton fail
* at ss with low resistance, and the fallback then found the off state.
.nodeset v(VREF)=1.2 v(VDD18)=1.8 v(ENB)={vdd} v(ENL)={vdd} v(EN_HV)={vdd} v(RST_N)=1.8
+ v(IBL)={vdd-1.4}

.save v(VDD18) v(VREF) v(VDC) v(XLDO.TAIL) v(XLDO.GATE) i(VIL) i(VO)

* The cell has no port at the divider tap, so the loop cannot be opened there
* from the deck. The loop gain follows instead from the output impedance with
* the loop closed and with the tap held at AC ground by CKILL, as
* T = Zdead/Zclosed - 1. The divider keeps loading the amplifier input this way,
* and the margin reads lower than with an L/C break at the tap.
* The loop figures are printed only from a running operating point, so a DC
* solve that lands in the off state leaves them unmeasured.
* Saturation margins are VDS less the model's VDSAT, at the operating point.
* iq_ua counts the amplifier, its bias diode and the 10 uA divider.
.control
set num_threads=1

* operating point
op
let op_vdd18_v = v(VDD18)
let tail_sat_margin_v = @m.xldo.xmnt.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xldo.xmnt.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let load_sat_margin_v = @m.xldo.xmpl2.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xldo.xmpl2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
print op_vdd18_v

* loop gain
if op_vdd18_v > 1.7
  if op_vdd18_v < 1.9
    print tail_sat_margin_v load_sat_margin_v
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
    alter CKILL 1e-18
  end
end

* power-down, start-up and load step
tran 2n 26u 0 10n
meas tran ioff avg i(VIL) from=1u to=1.9u
meas tran vpeak max v(VDD18) from=2u to=13u
meas tran vavg avg v(VDD18) from=16u to=19.9u
meas tran vmax max v(VDD18) from=19.9u to=26u
meas tran vmin min v(VDD18) from=19.9u to=26u
meas tran vrefavg avg v(VREF) from=16u to=19.9u
meas tran ivdc avg i(VIL) from=16u to=19.9u
meas tran iout avg i(VO) from=16u to=19.9u
meas tran tailmin min v(XLDO.TAIL) from=16u to=26u
let vsg = v(VDC) - v(XLDO.GATE)
meas tran vsgmax max vsg from=16u to=26u
let vdd18_error_pct = 100*abs(vavg-1.8)/1.8
let step_pp_mv = 1e3*(vmax-vmin)
let iq_ua = 1e6*(ivdc-iout)
let vref_v = vrefavg
let off_ua = 1e6*ioff
let startup_peak_v = vpeak
let tail_v = tailmin
let pass_vsg_v = vsgmax
print vdd18_error_pct step_pp_mv iq_ua vref_v off_ua startup_peak_v tail_v pass_vsg_v
.endc

.end
