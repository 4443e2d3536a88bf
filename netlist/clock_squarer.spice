* ----------------------------------------------------------------------------
* clock_squarer.spice    carrier phases and clock from AC1 and AC2
* ----------------------------------------------------------------------------

.subckt clock_squarer AC1 AC2 VDD18 VSS CLK PH1 PH2

* ----------------------------------------------------------------------------
* Input clamps
* ----------------------------------------------------------------------------

* The pass devices stop conducting near 1 V, so a weak pull-up finishes each
* high level at VDD18 to avoid static current in the detectors. A1 and A2
* follow the switch nodes down to -0.75 V, so every device on them is
* thick-oxide.
XMC1  A1   VDD18 AC1   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ follows AC1 down at 0.4 V/ns into 10 fF
XMC2  A2   VDD18 AC2   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ same as XMC1
XMU1  A1   VSS   VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ a few uA, loses to XMC1 by far
XMU2  A2   VSS   VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ same as XMU1

* ----------------------------------------------------------------------------
* Low detectors
* ----------------------------------------------------------------------------

* trip near 0.6 V, inside the clamped swing
XMI1N R    A1    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ strong pull-down lowers the trip
XMI1P R    A1    VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ weak
XMI2N S    A2    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ same as XMI1N
XMI2P S    A2    VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ same as XMI1P

* ----------------------------------------------------------------------------
* Phase latch
* ----------------------------------------------------------------------------

* Q sets when AC2 is low and resets when AC1 is low. While both nodes are high
* near the crossing the latch holds, and ringing on the low node cannot flip it.
XMQN1 Q    R     VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ 2x minimum
XMQN2 Q    QB    VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ 2x minimum
XMQP1 QM   R     VDD18 VDD18 sky130_fd_pr__pfet_01v8      w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series pair, 2x the NMOS
XMQP2 Q    QB    QM    VDD18 sky130_fd_pr__pfet_01v8      w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series pair, 2x the NMOS
XMBN1 QB   S     VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ 2x minimum
XMBN2 QB   Q     VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ 2x minimum
XMBP1 QBM  S     VDD18 VDD18 sky130_fd_pr__pfet_01v8      w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series pair, 2x the NMOS
XMBP2 QB   Q     QBM   VDD18 sky130_fd_pr__pfet_01v8      w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ series pair, 2x the NMOS

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------

XMP1N PH1  QB    VSS   VSS   sky130_fd_pr__nfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 25 fF load under 100 ps
XMP1P PH1  QB    VDD18 VDD18 sky130_fd_pr__pfet_01v8      w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 2x for balanced edges
XMP2N PH2  Q     VSS   VSS   sky130_fd_pr__nfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 25 fF load under 100 ps
XMP2P PH2  Q     VDD18 VDD18 sky130_fd_pr__pfet_01v8      w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 2x for balanced edges
XMCKN CLK  QB    VSS   VSS   sky130_fd_pr__nfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ own driver keeps the logic load off PH1
XMCKP CLK  QB    VDD18 VDD18 sky130_fd_pr__pfet_01v8      w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 2x for balanced edges

.ends clock_squarer
