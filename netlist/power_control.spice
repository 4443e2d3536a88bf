* ----------------------------------------------------------------------------
* power_control.spice    power-down, VDD18 discharge and brown-out reset
* ----------------------------------------------------------------------------

.subckt power_control PD VDC VDD18 VREF IBP VSS ENB EN_HV RST_N

* ----------------------------------------------------------------------------
* PD input Schmitt trigger
* ----------------------------------------------------------------------------

XMSP1  SP     PD     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input stack
XMSP2  PDS    PD     SP     VDC    sky130_fd_pr__pfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input stack
XMSN2  PDS    PD     SN     VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input stack
XMSN1  SN     PD     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input stack
XMSP3  SP     PDS    VSS    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ feedback, sets the lower threshold
XMSN3  SN     PDS    VDC    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ feedback, sets the upper threshold

XMPI1  PDI    PDS    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the discharge switch
XMNI1  PDI    PDS    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the discharge switch
XMPI2  ENB    PDI    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fans out to bias and LDO
XMNI2  ENB    PDI    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fans out to bias and LDO

* ----------------------------------------------------------------------------
* VDD18 discharge
* ----------------------------------------------------------------------------

XMDIS  VDD18  PDI    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6   $ empties 200 pF within a few microseconds

* ----------------------------------------------------------------------------
* VDD18 sense divider
* ----------------------------------------------------------------------------

* The comparator reads TLO, at 0.702 of VDD18 (1.71 V against VREF). Once good,
* RB is shorted and TLO moves to 0.80 of VDD18 (1.50 V), which is also the
* positive feedback that snaps GOOD through its transition.
XRA    VDD18  THI    VSS           sky130_fd_pr__res_high_po         w=1 l=194                                  $ 63.3 kohm
XRB    THI    TLO    VSS           sky130_fd_pr__res_high_po         w=1 l=135.5                                $ 44.3 kohm
XRC    TLO    VSS    VSS           sky130_fd_pr__res_high_po         w=1 l=777                                  $ 253 kohm, 5 uA at 1.8 V
XMHY   THI    GOOD   TLO    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 2 kohm against RB

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

XMPB   IBP    IBP    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6    $ receives 5 uA from the bias block
XMPT   CT     IBP    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6    $ 5 uA tail
XMPA   CD     TLO    CT     VDC    sky130_fd_pr__pfet_g5v0d10v5      w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6     $ a few mV offset is 0.3 % of threshold
XMPC   CO     VREF   CT     VDC    sky130_fd_pr__pfet_g5v0d10v5      w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6     $ matched to MPA
XMNA   CD     CD     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ load diode
XMNC   CO     CD     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ matched to MNA
XMNCL  CO     PDI    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds CO low, so nothing idles mid-rail

XMPG1  GOODN  CO     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ long L limits crowbar while CO is slow
XMNG1  GOODN  CO     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ long L limits crowbar while CO is slow
XMPG2  GOOD   GOODN  VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic
XMNG2  GOOD   GOODN  VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic

* ----------------------------------------------------------------------------
* Brown-out filter
* ----------------------------------------------------------------------------

* F is charged while VDD18 is low and trips the inverter after about 1.5 us.
* It is precharged in power-down so that nothing is released before the first good.
XMPF1  FS     IBP    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ about 0.6 uA, sets the filter time
XMPF2  F      GOOD   FS     VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch
XMNF   F      GOOD   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fast clear on good
XMPPRE F      ENB    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge in power-down
XCF    F      VSS                  sky130_fd_pr__cap_mim_m3_1        w=20 l=20                                  $ 0.8 pF

XMPFI  FN     F      VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ long L limits crowbar on the slow ramp
XMNFI  FN     F      VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ long L limits crowbar on the slow ramp

* ----------------------------------------------------------------------------
* Release outputs
* ----------------------------------------------------------------------------

XMPN1  RELN   FN     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND of FN and ENB
XMPN2  RELN   ENB    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND of FN and ENB
XMNN1  RELN   FN     NN     VSS    sky130_fd_pr__nfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NAND of FN and ENB
XMNN2  NN     ENB    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NAND of FN and ENB

XMPO1  EN_HV  RELN   VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives both gate drivers
XMNO1  EN_HV  RELN   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives both gate drivers

* Thick-oxide inverter on VDD18 takes the VDC-level RELN directly
XMPO2  RST_N  RELN   VDD18  VDD18  sky130_fd_pr__pfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the logic reset
XMNO2  RST_N  RELN   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the logic reset

.ends power_control
