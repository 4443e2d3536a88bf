* ----------------------------------------------------------------------------
* drive_logic.spice    switch timing, arming and early/late samplers
* ----------------------------------------------------------------------------

.subckt drive_logic RISE FALL PH RST_N VDD18 VSS GATE LEAD EARLY LATE

* ----------------------------------------------------------------------------
* Gate latch
* ----------------------------------------------------------------------------

XMs1 set_n   RISE VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ set NAND, unit
XMs2 set_n   LEAD VDD18   VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ set NAND, unit
XMs3 set_n   RISE set_mid VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, turn-on edge
XMs4 set_mid LEAD VSS     VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, turn-on edge

XMq1 GATE     set_n    VDD18    VDD18 sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ turn-on edge, drives the gate_driver OR
XMq2 GATE     gate_off VDD18    VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeper, equal to the pull-down pair
XMq3 GATE     set_n    hold_mid VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, turn-off edge
XMq4 hold_mid gate_off VSS      VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, turn-off edge

* gate_off stays low while the gate is set, FALL or blanking holds, the time-out
* has not run and RST_N is high.
XMr1  gate_off GATE         reset_1  VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of four, 2x unit
XMr2  reset_1  FALL         reset_2  VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of four, 2x unit
XMr3  reset_1  blank_active reset_2  VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of four, 2x unit
XMr4  reset_2  limit_ok     reset_3  VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of four, 2x unit
XMr5  reset_3  RST_N        VSS      VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of four, 2x unit
XMr6  gate_off GATE         VDD18    VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holding only
XMr7  fall_mid FALL         VDD18    VDD18 sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ turn-off edge, series pair
XMr8  gate_off blank_active fall_mid VDD18 sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ turn-off edge, series pair
XMr9  gate_off limit_ok     VDD18    VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ time-out, not critical
XMr10 gate_off RST_N        VDD18    VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, not critical

* ----------------------------------------------------------------------------
* Blanking and maximum on-time
* ----------------------------------------------------------------------------

* Each delay charges its node through the poly resistor and discharges it
* directly, so it restarts at once when the gate clears. The capacitors are PMOS
* gates in inversion because MIM and poly both go high at ss_cold, which took
* the on-time limit to about 35 ns.
XMb1 blank_r      gate_off   VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ small against the resistor
XMb2 blank_slow   gate_off   VSS   VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ fast reset
XCb  VDD18        blank_slow VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=4    l=6    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 $ 24 um2 of gate, 3.5 ns with XRb
XMb3 blank_active blank_slow VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, little crowbar on the slow edge
XMb4 blank_active blank_slow VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, little crowbar on the slow edge
XRb blank_r blank_slow VSS sky130_fd_pr__res_high_po_0p35 l=20 $ about 21 kohm

XMt1 limit_r    gate_off   VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ small against the resistor
XMt2 limit_slow gate_off   VSS   VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ fast reset
XCt  VDD18      limit_slow VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=8    l=8    nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58 $ 64 um2 of gate, 29 ns with XRt
XMt3 limit_ok   limit_slow VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long L, little crowbar on the slow edge
XMt4 limit_ok   limit_slow VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long L, little crowbar on the slow edge
XRt limit_r limit_slow VSS sky130_fd_pr__res_high_po_0p35 l=105 $ about 105 kohm

* ----------------------------------------------------------------------------
* Sample delay
* ----------------------------------------------------------------------------

* XRd sets the sample delay td, about 15 ns from GATE falling to the close of
* the EARLY window. Change its length alone to move td. After a late turn-off
* the rise comparator takes about 10 ns to release, because its array node
* climbs back from the clamp level, so a 5 ns td read early after turn-offs
* several ns late at the high rise codes.
XMd1 delay_r    GATE       VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ small against the resistor
XMd2 delay_slow GATE       VSS   VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ fast reset
XCd  VDD18      delay_slow VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=4    l=6    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 $ 24 um2 of gate
XMd3 delayed    delay_slow VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, little crowbar on the slow edge
XMd4 delayed    delay_slow VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, little crowbar on the slow edge
XRd delay_r delay_slow VSS sky130_fd_pr__res_high_po_0p35 l=130 $ about 130 kohm, sets td
* XMd5 is slow on purpose because its delay sets the EARLY write window.
XMd5 delayed_n delayed VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=1.2  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the EARLY window
XMd6 delayed_n delayed VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* ----------------------------------------------------------------------------
* Arming
* ----------------------------------------------------------------------------

* LEAD sets in PH once the sample delay has run out and holds until the gate
* sets. It clears from gate_n, the latched gate, so the set pulse cannot end
* before GATE has crossed mid-rail, whichever of PH and RISE moves first.
XMa13 gate_n  GATE      VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate sense, 2x for balance
XMa14 gate_n  GATE      VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate sense, minimum
XMa1  armed_n PH        arm_1 VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, not critical
XMa2  arm_1   delayed_n arm_2 VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, not critical
XMa3  armed_n LEAD      arm_3 VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, not critical
XMa4  arm_3   gate_n    arm_2 VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, not critical
XMa5  arm_2   RST_N     VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, not critical
XMa6  armed_n RST_N     VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, not critical
XMa7  arm_4   PH        VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ unit, not critical
XMa8  arm_4   delayed_n VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ unit, not critical
XMa9  armed_n LEAD      arm_4 VDD18 sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ unit, not critical
XMa10 armed_n gate_n    arm_4 VDD18 sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ clears armed as the gate sets
XMa11 LEAD    armed_n   VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ drives LEAD and the set NAND
XMa12 LEAD    armed_n   VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ drives LEAD and the set NAND

* ----------------------------------------------------------------------------
* Turn-on and turn-off samplers
* ----------------------------------------------------------------------------

* Each flag is a pulsed latch. A clocked inverter overdrives a weak feedback
* inverter while its window is open. LATE takes FALL while set_n is low, which
* ends as LEAD clears behind the rising gate. EARLY takes RISE while delayed
* and delayed_n are both low, which closes about 1 ns after delayed falls.
XMl1  set    set_n  VDD18  VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
XMl2  set    set_n  VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
XMl3  late_p set_n  VDD18  VDD18 sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ overdrives XMl9 within the set pulse
XMl4  late_x FALL   late_p VDD18 sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ overdrives XMl9 within the set pulse
XMl5  late_x FALL   late_m VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ overdrives XMl8 within the set pulse
XMl6  late_m set    VSS    VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ overdrives XMl8 within the set pulse
XMl7  LATE   late_x VDD18  VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a 10 fF flag load
XMl8  LATE   late_x VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives a 10 fF flag load
XMl9  late_x LATE   VDD18  VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback
XMl10 late_x LATE   VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback
XMl11 late_x RST_N  VDD18  VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears LATE in reset

XMe1  window_p delayed   VDD18    VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ window NOR, series pair
XMe2  window   delayed_n window_p VDD18 sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ window NOR, series pair
XMe3  window   delayed   VSS      VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ window NOR
XMe4  window   delayed_n VSS      VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ window NOR
XMe5  early_p1 delayed   VDD18    VDD18 sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ stack of three, overdrives XMe12
XMe6  early_p2 delayed_n early_p1 VDD18 sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ stack of three, overdrives XMe12
XMe7  early_x  RISE      early_p2 VDD18 sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ stack of three, overdrives XMe12
XMe8  early_x  RISE      early_m  VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ overdrives XMe11 within the window
XMe9  early_m  window    VSS      VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ overdrives XMe11 within the window
XMe10 EARLY    early_x   VDD18    VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a 10 fF flag load
XMe11 EARLY    early_x   VSS      VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives a 10 fF flag load
XMe12 early_x  EARLY     VDD18    VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback
XMe13 early_x  EARLY     VSS      VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback
XMe14 early_x  RST_N     VDD18    VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears EARLY in reset

.ends drive_logic
