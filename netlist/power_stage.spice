* ----------------------------------------------------------------------------
* power_stage.spice    cross-coupled PMOS bridge and NMOS switches
* ----------------------------------------------------------------------------

.subckt power_stage AC1 AC2 G1 G2 VDC VSS

* Drain junction areas are those of 5 um fingers, so the NMOS drain diodes
* carry the bridge current in power-down as drawn.
* top pair, cross-coupled
XMP1 AC1 AC2 VDC VDC sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 m=40 $ 2 mm, about 4 ohm at 3.3 V drive
XMP2 AC2 AC1 VDC VDC sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 m=40 $ 2 mm, mirror of XMP1

* bottom switches
XMN1 AC1 G1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 m=20 $ 1 mm, about 2 ohm at 3.3 V gate
XMN2 AC2 G2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 m=20 $ 1 mm, mirror of XMN1

.ends power_stage
