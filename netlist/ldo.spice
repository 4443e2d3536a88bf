* ----------------------------------------------------------------------------
* ldo.spice    Miller-compensated 1.8 V regulator
* ----------------------------------------------------------------------------

.subckt ldo VDC VREF IBL ENB VDD18 VSS

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

XMPEN  ENBN   ENB    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ static logic
XMNEN  ENBN   ENB    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ static logic
XMPOFF GATE   ENB    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ pass gate to VDC in power-down
XMNOFF NT     ENBN   VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ amplifier tail off

* ----------------------------------------------------------------------------
* Bias from IBL
* ----------------------------------------------------------------------------

XMPB   IBL    IBL    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6              $ receives 5 uA from the bias block
XMPBC  NT     IBL    VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6              $ 5 uA copy
XMNBD  NT     NT     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ tail reference diode
XMNT   TAIL   NT     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5      w=32 l=4 nf=4 ad=5.8 as=5.8 pd=42.9 ps=42.9          $ 40 uA tail, eight diodes

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------

* The pair is native, so its sources sit near 0.8 V rather than 0.2 V below
* VREF and the tail keeps about 0.5 V over its saturation voltage at ss_cold.
* Fingers of 12 um and L 3 keep clear of the model's bin edges.
XMNR   GATE   VREF   TAIL   VSS    sky130_fd_pr__nfet_05v0_nvt       w=48 l=3 nf=4 ad=8.7 as=8.7 pd=61.4 ps=61.4          $ 0.5 mV VT mismatch sigma
XMNF   DL     FB     TAIL   VSS    sky130_fd_pr__nfet_05v0_nvt       w=48 l=3 nf=4 ad=8.7 as=8.7 pd=61.4 ps=61.4          $ matched to MNR
XMPL1  DL     DL     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6               $ load diode, 20 uA
XMPL2  GATE   DL     VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6               $ matched to MPL1

* ----------------------------------------------------------------------------
* Pass device and compensation
* ----------------------------------------------------------------------------

* RZ puts the zero near 1.8 MHz, below the light-load crossover. With more
* load current the loop gain above the zero flattens and the crossover moves
* up toward the pole of RZ and the gate capacitance, which sets the margin at
* 2 mA. A smaller pass device keeps that pole high.
XMPP   VDD18  GATE   VDC    VDC    sky130_fd_pr__pfet_g5v0d10v5      w=350 l=0.5 nf=10 ad=50.8 as=60.9 pd=353 ps=424      $ 2.6 mA at ss_cold with VSG of 1.41 V
XRZ    GATE   CZ     VSS           sky130_fd_pr__res_high_po         w=2 l=55                                             $ 9.1 kohm
XCC    CZ     VDD18                sky130_fd_pr__cap_mim_m3_1        w=70 l=70                                            $ 9.9 pF

* ----------------------------------------------------------------------------
* Divider and output capacitor
* ----------------------------------------------------------------------------

XR1    VDD18  FB     VSS           sky130_fd_pr__res_high_po         w=2 l=369                                            $ 60 kohm, VDD18 is 1.5 VREF
XR2    FB     VSS    VSS           sky130_fd_pr__res_high_po         w=2 l=738                                            $ 120 kohm, 10 uA through the divider
XCOUT  VDD18  VSS                  sky130_fd_pr__cap_mim_m3_1        w=100 l=100 m=10                                     $ 200 pF

.ends ldo
