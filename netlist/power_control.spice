* ----------------------------------------------------------------------------
* power_control.spice    power-up order, VDD18 discharge and brown-out
* ----------------------------------------------------------------------------

.subckt power_control PD VDC VDD18 VREF IBP VSS ENB ENL EN_HV RST_N

* ----------------------------------------------------------------------------
* PD input Schmitt trigger
* ----------------------------------------------------------------------------

XMSP1  SP     PD     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input stack
XMSP2  PDS    PD     SP     VDC    sky130_fd_pr__pfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input stack
XMSN2  PDS    PD     SN     VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input stack
XMSN1  SN     PD     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input stack
XMSP3  SP     PDS    VSS    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ feedback, sets the lower threshold
XMSN3  SN     PDS    VDC    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ feedback, sets the upper threshold

XMPI1  PDI    PDS    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ internal power-down, high in power-down
XMNI1  PDI    PDS    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ internal power-down, high in power-down
XMPI2  ENB    PDI    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias enable, the bias starts first
XMNI2  ENB    PDI    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias enable, the bias starts first

* ----------------------------------------------------------------------------
* VDC guard
* ----------------------------------------------------------------------------

* A PMOS diode and a divider, with no reference. GUN stays high until VDC
* clears one VSG plus 1.33 VT, about what the bias core needs, so VREF and IBP
* are not trusted below it. Once through, RGA is shorted, which lowers the
* threshold by a third of one VT and rides out the VDC sag of the LDO start.
* GUN is pulled up by a resistor, not a PMOS, so it sits at VDC whatever the
* leakage ratios below one VT. GHOLD and GOK then force ENL low and DIS high,
* which is the power-on reset of everything after them.
XMGE   GA     PDI    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stack off in power-down
XMGP   GD     GD     GA     VDC    sky130_fd_pr__pfet_g5v0d10v5      w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6    $ one VSG, wide to stay near VT
XRGA   GD     GU     VSS           sky130_fd_pr__res_high_po         w=1 l=307                                  $ 100 kohm
XRGB   GU     VSS    VSS           sky130_fd_pr__res_high_po         w=1 l=922                                  $ 300 kohm, 7 uA at 3.3 V once through
XMGH   GD     GOK    GU     VSS    sky130_fd_pr__nfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ hysteresis, shorts RGA
XMGS   GUN    GU     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ sense, one VT
XRGL   VDC    GUN    VSS           sky130_fd_pr__res_high_po         w=0.35 l=1075                              $ about 1 Mohm, 3 uA once through

* GUN crosses mid-rail over a few tens of mV of VDC, which on a slow ramp is
* microseconds, so a Schmitt trigger squares it before any gate reads it.
XMHP1  HP     GUN    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input stack
XMHP2  GOK    GUN    HP     VDC    sky130_fd_pr__pfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input stack
XMHN2  GOK    GUN    HN     VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input stack
XMHN1  HN     GUN    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input stack
XMHP3  HP     GOK    VSS    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ feedback
XMHN3  HN     GOK    VDC    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ feedback

XMGI1  GHOLD  GOK    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic
XMGI2  GHOLD  GOK    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic

* ----------------------------------------------------------------------------
* Bias detector
* ----------------------------------------------------------------------------

* IBP is zero until the bias core runs. A copy into a resistor lifts BK above
* one VT once IBP passes about half of its 5 uA.
XMPB   IBP    IBP    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6    $ receives 5 uA from the bias block
XMPK   BK     IBP    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6    $ 5 uA copy
XRK    BK     VSS    VSS           sky130_fd_pr__res_high_po         w=1 l=922                                  $ 300 kohm, 1.5 V at 5 uA
XMBS   BOKN   BK     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ sense, one VT
XMBL   BOKN   VSS    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ weak pull-up

* ----------------------------------------------------------------------------
* Run request
* ----------------------------------------------------------------------------

* REQ is NOR of power-down, VDC held and bias not running
XMR1   R1     PDI    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series stack of three
XMR2   R2     GHOLD  R1     VDC    sky130_fd_pr__pfet_g5v0d10v5      w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series stack of three
XMR3   REQ    BOKN   R2     VDC    sky130_fd_pr__pfet_g5v0d10v5      w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series stack of three
XMR4   REQ    PDI    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic
XMR5   REQ    GHOLD  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic
XMR6   REQ    BOKN   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic

XMR7   REQN   REQ    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ logic
XMR8   REQN   REQ    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic

* ----------------------------------------------------------------------------
* Discharge and LDO enable, break before make
* ----------------------------------------------------------------------------

* DIS = NOR(REQ, ENLD) and ENL = NOR(REQN, DIS). ENL rises only after the
* discharge gate has fallen. DIS rises only after ENL has fallen and ENLN has
* risen slowly, which leaves the pass device about 100 ns to turn off, so it
* never drives the discharge switch.
XMD1   D1     REQ    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ NOR, drives the discharge gate
XMD2   DIS    ENLD   D1     VDC    sky130_fd_pr__pfet_g5v0d10v5      w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ NOR, drives the discharge gate
XMD3   DIS    REQ    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NOR, fast release of the discharge
XMD4   DIS    ENLD   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NOR

XME1   E1     REQN   VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ NOR, drives the LDO enable
XME2   ENL    DIS    E1     VDC    sky130_fd_pr__pfet_g5v0d10v5      w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ NOR, drives the LDO enable
XME3   ENL    REQN   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NOR, fast LDO off
XME4   ENL    DIS    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NOR

XMEF   ENL    GHOLD  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ power-on reset
XMDF   DIS    GOK    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ power-on reset
XMNF   ENLN   GOK    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ power-on reset, the slow pull-up loses below one VT

XME5   ENLN   ENL    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ slow rise, pass device off first
XME6   ENLN   ENL    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fast fall
XCEN   ENLN   VSS                  sky130_fd_pr__cap_mim_m3_1        w=10 l=10                                  $ 0.2 pF
XME7   ENLD   ENLN   VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic
XME8   ENLD   ENLN   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic

XMDIS  VDD18  DIS    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6   $ empties 200 pF in about 200 ns

* ----------------------------------------------------------------------------
* VDD18 sense divider
* ----------------------------------------------------------------------------

* The comparator reads TLO, at 0.702 of VDD18 (1.71 V with VREF at 1.2 V).
* Once good, RB is shorted and TLO moves to 0.80 of VDD18 (1.50 V), which is
* also the positive feedback that snaps GOOD through its transition.
XRA    VDD18  THI    VSS           sky130_fd_pr__res_high_po         w=1 l=194                                  $ 63.3 kohm
XRB    THI    TLO    VSS           sky130_fd_pr__res_high_po         w=1 l=135.5                                $ 44.3 kohm
XRC    TLO    VSS    VSS           sky130_fd_pr__res_high_po         w=1 l=777                                  $ 253 kohm, 5 uA at 1.8 V
XMHY   THI    GOOD   TLO    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 2 kohm against RB

* ----------------------------------------------------------------------------
* VDD18 comparator
* ----------------------------------------------------------------------------

XMPT   CT     IBP    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6    $ 5 uA tail
XMPA   CD     TLO    CT     VDC    sky130_fd_pr__pfet_g5v0d10v5      w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6     $ a few mV offset is 0.3 % of threshold
XMPC   CO     VREF   CT     VDC    sky130_fd_pr__pfet_g5v0d10v5      w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6     $ matched to MPA
XMNA   CD     CD     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ load diode
XMNC   CO     CD     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ matched to MNA
XMNCL  CO     ENLN   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reads not good until the LDO is enabled

XMPG1  GOODN  CO     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ long L limits crowbar while CO is slow
XMNG1  GOODN  CO     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ long L limits crowbar while CO is slow
XMPG2  GOOD   GOODN  VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic
XMNG2  GOOD   GOODN  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic

* ----------------------------------------------------------------------------
* VDC level comparator
* ----------------------------------------------------------------------------

* VOK rises with VDC above about 2.65 V against VREF, so the release waits for VDC
* near its working range. NMOS inputs, because a PMOS pair at 1.2 V would
* starve its tail at 2.6 V in the slow corner.
XRV1   VDC    VM     VSS           sky130_fd_pr__res_high_po         w=1 l=840                                  $ 274 kohm
XRV2   VM     VS     VSS           sky130_fd_pr__res_high_po         w=1 l=695                                  $ 226 kohm, VM is 0.453 VDC
XMVS   VS     ENL    VS2    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ divider on from the LDO enable
XMVS2  VS2    RELN   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ to the release, VOK then reads high

XMPV   VB     IBP    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 2.5 uA copy
XMNVB  VB     VB     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ tail reference diode
XMNVT  VT     VB     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 2.5 uA tail, speed does not matter
XMNV1  VD     VM     VT     VSS    sky130_fd_pr__nfet_g5v0d10v5      w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6     $ input pair
XMNV2  VO     VREF   VT     VSS    sky130_fd_pr__nfet_g5v0d10v5      w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6     $ matched to MNV1
XMPV1  VD     VD     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ load diode
XMPV2  VO     VD     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ matched to MPV1
XMNVC  VO     ENLN   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reads low until the LDO is enabled

XMPV3  VOKN   VO     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ long L limits crowbar while VO is slow
XMNV3  VOKN   VO     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ long L limits crowbar while VO is slow
XMPV4  VOK    VOKN   VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic
XMNV4  VOK    VOKN   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic

* ----------------------------------------------------------------------------
* Reference settling timer
* ----------------------------------------------------------------------------

* VREF settles on its own capacitor 1 to 2 us after IBP appears, and the LDO
* follows VREF, so GOOD alone cannot tell a low VREF. The release waits for
* TMR, 0.8 to 1.9 us after the LDO enable, and VDD18 ramps meanwhile.
XMPT1  TS     IBP    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ about 0.6 uA
XMNT1  TS     ENLN   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ held low until the LDO is enabled
XCT    TS     VSS                  sky130_fd_pr__cap_mim_m3_1        w=20 l=20                                  $ 0.8 pF

XMPT2  TMRN   TS     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ long L limits crowbar on the slow ramp
XMNT2  TMRN   TS     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ long L limits crowbar on the slow ramp
XMPT3  TMR    TMRN   VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic
XMNT3  TMR    TMRN   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic

* ----------------------------------------------------------------------------
* Brown-out filter
* ----------------------------------------------------------------------------

* F is held at VDC while the LDO is disabled, cleared once VDD18 is good with
* VDC above its level and VREF settled, and recharged while VDD18 is below
* 1.5 V. It reaches the inverter threshold 1.1 to 2.2 us after GOOD falls.
XMPF1  FS     IBP    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ about 0.6 uA, sets the filter time
XMPF2  F      GOOD   FS     VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch
XMNF1  F      GOOD   FC1    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ clear stack of three
XMNF2  FC1    VOK    FC2    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ clear stack of three
XMNF3  FC2    TMR    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ clear stack of three
XMPPRE F      ENL    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ hold while the LDO is disabled
XCF    F      VSS                  sky130_fd_pr__cap_mim_m3_1        w=20 l=20                                  $ 0.8 pF

XMPFI  FN     F      VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ long L limits crowbar on the slow ramp
XMNFI  FN     F      VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ long L limits crowbar on the slow ramp

* ----------------------------------------------------------------------------
* Release outputs
* ----------------------------------------------------------------------------

XMPN1  RELN   FN     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND of FN and ENL
XMPN2  RELN   ENL    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND of FN and ENL
XMNN1  RELN   FN     NN     VSS    sky130_fd_pr__nfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NAND of FN and ENL
XMNN2  NN     ENL    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NAND of FN and ENL

XMPO1  EN_HV  RELN   VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives both gate drivers
XMNO1  EN_HV  RELN   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives both gate drivers

* Thick-oxide inverter on VDD18 takes the VDC-level RELN directly
XMPO2  RST_N  RELN   VDD18  VDD18  sky130_fd_pr__pfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the logic reset
XMNO2  RST_N  RELN   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the logic reset

.ends power_control
