* ----------------------------------------------------------------------------
* gate_driver.spice    level shifter and NMOS switch gate driver
* ----------------------------------------------------------------------------

.subckt gate_driver IN LSK EN_HV VDD18 VDC VSS OUT

* ----------------------------------------------------------------------------
* Input OR, VDD18 domain
* ----------------------------------------------------------------------------

XMor1 or_mid IN  VDD18  VDD18 sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ series pair, 2x for the rising turn-off edge
XMor2 off    LSK or_mid VDD18 sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ as XMor1
XMor3 off    IN  VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one level-shifter gate
XMor4 off    LSK VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMor3
XMon1 on     off VDD18  VDD18 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one level-shifter gate, 2:1 for balance
XMon2 on     off VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one level-shifter gate

* ----------------------------------------------------------------------------
* Level shifter to VDC
* ----------------------------------------------------------------------------

XMls1 shift_n on      VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ overpowers XMls3 with a 1.8 V gate at ss_cold
XMls2 shift   off     VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ turn-off edge, overpowers XMls4
XMls3 shift_n shift   VDC VDC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ weak latch, 1/6 of the pull-down
XMls4 shift   shift_n VDC VDC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ weak latch, drives XMb1 only

* XMen3 holds the shifter low while EN_HV is low, so no node floats with VDD18
* absent. With EN_HV low and IN or LSK high it draws about 0.3 mA against XMls4,
* which RST_N prevents by holding GATE low.
XMen1 enable_n EN_HV    VDC VDC sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ small, static
XMen2 enable_n EN_HV    VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, static
XMen3 shift    enable_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ equal to XMls4, holds only against leakage

* ----------------------------------------------------------------------------
* Tapered output chain
* ----------------------------------------------------------------------------

XMb1 buffer1  shift   VDC      VDC sky130_fd_pr__pfet_g5v0d10v5 w=3   l=0.5 nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58   $ light load on the shifter node
XMb2 buffer1  shift   VSS      VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 nf=1  ad=0.435 as=0.435 pd=3.58   ps=3.58   $ light load on the shifter node
XMb3 buffer2  buffer1 VDC      VDC sky130_fd_pr__pfet_g5v0d10v5 w=12  l=0.5 nf=1  ad=3.48  as=3.48  pd=24.58  ps=24.58  $ taper 4
XMb4 buffer2  buffer1 VSS      VSS sky130_fd_pr__nfet_g5v0d10v5 w=6   l=0.5 nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58  $ taper 4
XMg1 drive_n  buffer2 VDC      VDC sky130_fd_pr__pfet_g5v0d10v5 w=30  l=0.5 nf=2  ad=4.35  as=8.7   pd=30.58  ps=61.16  $ turn-off edge, taper 6 to the final input
XMg2 drive_n  EN_HV   VDC      VDC sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ holds OUT low with EN_HV low, static
XMg3 drive_n  buffer2 gate_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=30  l=0.5 nf=2  ad=4.35  as=8.7   pd=30.58  ps=61.16  $ series pair, turn-on edge
XMg4 gate_mid EN_HV   VSS      VSS sky130_fd_pr__nfet_g5v0d10v5 w=30  l=0.5 nf=2  ad=4.35  as=8.7   pd=30.58  ps=61.16  $ as XMg3
XMo1 OUT      drive_n VDC      VDC sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=12 ad=17.4  as=20.3  pd=123.48 ps=144.06 $ 2 pF switch gate in 0.3 ns, taper 8
XMo2 OUT      drive_n VSS      VSS sky130_fd_pr__nfet_g5v0d10v5 w=60  l=0.5 nf=6  ad=8.7   as=11.6  pd=61.74  ps=82.32  $ 2 pF switch gate in 0.3 ns, taper 8

.ends gate_driver
