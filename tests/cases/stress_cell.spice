* ----------------------------------------------------------------------------
* stress_cell.spice    Nested cells for the device stress test
* ----------------------------------------------------------------------------

.subckt stress_leaf IN OUT VDD VSS
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29
+ pd=2.58 ps=2.58 $ thin
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH OUT HIGH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thick, never counted
.ends stress_leaf

.subckt stress_top A Y VDD VSS
Xfirst  A   MID VDD VSS stress_leaf
Xsecond MID Y   VDD VSS stress_leaf
.ends stress_top

.subckt stress_short A VDD
Xonly A VDD stress_leaf
.ends stress_short
