.. ---------------------------------------------------------------------------
.. design_notes.rst    Design failures met while building, with fixes
.. ---------------------------------------------------------------------------

=====================
Maaduct design notes
=====================

1 Failures and fixes
====================

Each entry gives what failed, its cause and the fix. Figures come from the
schematic unless stated otherwise.

1.1 Tuning logic through d_cosim
--------------------------------

The codes read back through d_cosim were scrambled (a fall code of 19 where
the logic held 8). Icarus garbles vector ports wider than 32 bits through
d_cosim, and the first wrapper had one 64-bit output. Each side now has its own
32-bit output word, which reads back exactly.

1.2 Time step with cosimulated logic
------------------------------------

The first 20-cycle timing run of the whole macro at tt took 21 s of one core
per carrier cycle. ngspice lowers trtol from 7 to 1 when the circuit has
XSPICE devices, which gave 870 time points per cycle against 195 without the
logic. With xtrtol set to 7 and the KLU solver the same run took 4.4 s per
cycle, and a whole 280-cycle efficiency run 3.6 s per cycle.

That efficiency run then failed in two ways. ngspice reported "time reversal
in Icarus Shim VPI" four times, because a time step that follows a logic event
can be rejected after Icarus has already advanced, and Icarus cannot step
back. Runs of 130 cycles gave two such errors at xtrtol 5 and none at 1, 2 or
3, but a 250-cycle run at xtrtol 3 still gave twelve, all during the fall
search, when the codes change every 4 cycles. With the 100 ps output delay of
d_cosim, each code change cut the analog step back to the logic output time.
Three 90-cycle runs over the fall search gave two errors with the 100 ps delay
and none with 2 ns, with inputs delayed by 20 ps or by 8 ns. The code lines
now follow the logic clock by 2 ns, which the codes can afford, since each side
uses them half a period later.

The second failure was that 60% of the cycles in the window had no drive
pulse. A run with the codes held showed the gate and arming latches of
drive_logic flipping together with PH1 across a single 0.7 ns step, while
drive_logic alone, replayed with the same input waveforms at 20 ps steps,
held its state. A 130-cycle run with a 0.4 ns step ceiling and xtrtol 3 gave
exactly one pulse per side in every cycle. The long testbenches now use these
settings, and the safe-state testbench uses trtol 3 and the same ceiling.

1.3 Comparator pair
-------------------

The gate bias of the fall units (VGF) was pulled down by about 60 mV when the
switch node slewed through VSS, through the gate capacitance of the 24 units.
The next decision came up to 6 ns late. VGF now has 3.2 pF of MIM decoupling.

The fall summing node (XF) followed the switch node down and took 3 to 6 ns
to recover. An NMOS clamp now holds it near 0.7 V and a PMOS gain stage trips
near 0.95 V. The clamp draws VDD18 current while the switch conducts.

A 4 um by 1 um NMOS with two fingers stopped ngspice with a negative
substrate diode area in one model bin. That device has one finger.

1.4 Drive logic and gate driver
-------------------------------

The maximum on-time exceeded 35 ns at ss_cold, where MIM capacitance and poly
resistance are both high. The delay capacitors are now PMOS gates, which cut
the spread from about 25% to about 10%.

EARLY and then LATE latched wrong values. Each latch was written from one
side by a PMOS stack, so the other node had to flip through a keeper that
fought the write. The samplers are now pulsed latches in which a clocked
inverter drives the storage node both ways against a weak feedback inverter.

EARLY followed RISE for 3.5 ns after the sample because the write window was
too wide. The window device was shortened from L 4 um to 1.2 um, which gives a
1 ns window. The sample delay is measured to the close of that window.

The level-shifter node of the gate driver could float with VDD18 absent,
which would draw crowbar current in the first VDC inverter. A device now holds
the shifter low while EN_HV is low. It draws about 0.3 mA from VDC if IN is
high while EN_HV is low, which power_control never allows because RST_N and
EN_HV are released together.

1.5 Testbenches
---------------

The first power-down run printed -0.065 uA. The measure took the current of
the ammeter with the wrong sign, since ngspice counts a source current
positive from its plus node through the source. The sign is fixed, and the
figure is 0.065 uA at tt and 85 C.

A testbench copied from an older deck left the transmitter FREEZE input
undriven, and ngspice stopped with a singular matrix at the first time point.
Every testbench that includes the macro fixture now drives FREEZE.

The ldo testbench first stood in for the comparator pairs with a 3.6 kohm
resistor drawing 0.5 mA. The real pairs draw about 37 uA each while their
switch nodes are high, so the lightest VDD18 load is about 0.14 mA rather
than 0.55 mA. The testbench now loads VDD18 with both real comparator pairs
held idle. The unity-gain frequency at 0.05 mA external load is then 3.0 MHz
with 57 degrees of phase margin (tt, schematic), below the 6 MHz of the
architecture but inside the locked rows.

1.6 VDD18 before the LDO starts
-------------------------------

In the first cycles of a wake-up, before the LDO had started, VDD18 was seen
at -0.2 to -0.4 V. The first power-up testbench from nothing showed the same
at tt (-0.29 V while VDC was still under 1 V), with every net of the VDD18
domain pulled down together and no device path from the switch nodes into
VDD18. The cause was the testbench. Its external load was an ideal 50 uA
current source, which pulls an unpowered rail below VSS until the substrate
diodes hold it. The external load is now a 36 kohm resistor (0.05 mA at
1.8 V) in every whole-macro testbench, and the wake load pulse is a source
that is zero before the pulse. The comparator arrays are also cut until the
release now (section 1.9), so the units that the first review named cannot
pull VDD18 either.

1.7 Efficiency testbench at ff_hot
----------------------------------

In the first whole sign-off run the efficiency testbench at ff_hot had not
finished after 60 minutes. The cause was the transmitter freeze, a
voltage-type B source that reads the logic bridges, which under KLU took 33
Newton iterations per point from the start. It is now a current-type source
into 1 kohm.

1.8 Measurement windows
-----------------------

The wake measurement refused all three corners of the first whole run,
because its load-step window ended exactly at the end of the run and the last
time point fell a few femtoseconds short of it. The window now ends one cycle
earlier. The side cycles of every window also started one period early, which
a unit test now catches.

The first power-up run with PD high was refused because two time points
printed equal. Its PD edge forced steps under 1 ps, and the tables were
written with 8 significant digits. Every whole-macro testbench now writes 11.

1.9 Comparator pair, folded arrays
----------------------------------

Body-tied cascode pulled the summing node below VSS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The PMOS cascodes between the array nodes and the summing nodes have their
bodies on their sources, so that the array node sits near 1.5 V instead of
1.8 V and the clamp follower keeps its headroom at VDC = 3.0 V. Their drains
then sit in a well that follows the array node. When AC fell to -0.75 V the
array node collapsed within a few ns and coupled the fall summing node XSF to
-0.74 V, where the drain junction of its 1.8 V diode caught it. The keep-alive
PMOS on VDD18 then saw 2.54 V (comparator bench, tt, schematic). The summing
diodes and mirrors are now thick-oxide and the keep-alive current comes from
VDC, so the node can swing below VSS without touching a 1.8 V device. The
largest 1.8 V device voltage is now 1.84 V (tt), 1.84 V (ss_cold) and 1.83 V
(ff_hot).

Trapezoidal ringing read as oxide stress
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the default trapezoidal rule the FALL output rang to 1.92 V for one
step after a code change, and the worst 1.8 V device voltage read 1.96 V at tt
(comparator bench, schematic). The output node never exceeds VDD18 in the
circuit. The bench now runs with Gear integration.

Gate charge of the units moved the references
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The units draw their gate charge from the reference node when AC falls
through their threshold and return it when AC rises. With a 10 uA fall
reference on 3.2 pF, VGF fell by 60 mV when AC dropped into conduction and
was still 18 mV low at the fall decision 40 ns later, so the dynamic threshold
lay well above the static one and the fall delay read -0.39 ns (comparator
bench, tt, schematic). A follower-driven VGF without the capacitor rang with
a period of about 10 ns, stayed 0.26 V high while AC sat at VDC + 0.5 V, and
gave a fall delay of 4.75 ns, so it was dropped. The fall reference now
carries 20 uA on 3.2 pF and is within 1 mV of its static value at the fall
decision.

The rise gate VGU followed AC by 27% through a 2 um selector switch while AC
slewed at 0.4 V/ns, and a single rise reference switched by the lead took
longer than 60 ns to settle by 0.7 V. The rise array now uses two references
(with and without the lead) on 1.8 pF each and selects one with 16 um
thick-oxide PMOS switches driven from a VDC level shifter.

Finite gain at the trip node moved the fall threshold with the corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 0.5 um load and mirror devices on the trip node the fall code whose
threshold crosses 0 mV moved from 16.7 (ff_hot) to 20.5 (ss_cold), because
the trip node rested at a corner-dependent level well away from the inverter
threshold. Load and mirror with L = 1 um brought the crossing to between
codes 20 and 21 at tt and ss_cold and between 18 and 19 at ff_hot
(comparator bench, schematic).

Fall trim steps scale with temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The units work in weak to moderate inversion, so a fixed width ratio gives a
threshold step proportional to n times the thermal voltage. The fall step is
3.06 mV at ff_hot and 2.2 to 2.4 mV at ss_cold for the same codes. The band
from -35 to 0 mV then covers 16 codes at ss_cold against 12 at ff_hot, and
with 4 codes required on each side only 24 codes remain, so the nominal
ss_cold run holds exactly 4 codes below and 4 above the band with no margin.

Fall threshold spread under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Ten mismatch samples at tt move the whole fall curve, with a standard
deviation of 3.2 mV at code 12 (about 1.3 codes) and a mean 1.3 mV below the
nominal run. Because the nominal curve has no code to spare at the band
edges, 7 of 10 samples keep only 2 or 3 codes above the band and 3 of 10 put
a coarse end step (up to 8.6 mV) inside it (comparator bench, tt, 10 samples,
schematic). The contributor has not been isolated yet.

Rise delay above the turn-on budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With AC slewing at 0.4 V/ns the rise output follows the static threshold by
2.49 ns at tt, 2.30 ns at ss_cold and 2.86 ns at ff_hot (comparator bench,
schematic), against a turn-on path of 2.5 ns in all. The array node XAR first
rises by about 0.2 V while AC falls towards the threshold and then has to
fall through the cascode level, and the summing node swings about 0.35 V. A wider
summing diode lowered that swing but added capacitance and made the delay
3.3 ns at tt, so it was not kept.

1.10 Comparator pair, equal units
---------------------------------

Equal fall units leave little room in 24 codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every switched fall unit equal, the threshold step falls as 1/N, so the
base must hold about 12 units before the settling band (-30 to -5 mV) starts
and the step there stays near 3 mV. The corners then fan out. At ss_cold the
smaller subthreshold slope puts -30 mV about 13% lower in N than at tt, and at
ff_hot -5 mV sits about 3% higher in N than at tt. With 17 units between
codes 3 and 20, the nominal tt curve keeps only 8.9 mV below and 3.4 mV above
the band (comparator bench, tt, schematic), while ss_cold keeps 1.4 mV below
and ff_hot 2.2 mV above. No choice of reference width and base width
(searched in quarter units) gave tt more than about 3.9 mV above the band with
the tt step under 3.0 mV.

Mismatch came from the trip-current chain, not the units
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut moved its whole fall curve with a standard deviation of 3.2 mV
(comparator bench, tt, 10 samples, schematic). Estimated from the kit's
matching constants (8.2 mV um thick NMOS, 12 mV um thick PMOS, 3.4 and
5.9 mV um thin) and the gm/I of each device, the largest terms were the
2 um and 4 um summing diode and mirror (about 2.6 mV), the clamp replica,
whose 3.7 um PMOS carried the clamp's 15.5 uA share of the trip current
(about 2 mV), the thin VBN and VBP mirrors (about 1.3 mV) and the units and
reference together (about 1.3 mV). The units were made 10 um by 2 um, the
reference 22 units, the trip current in the cascode was cut from 20 uA to
7.5 uA with a mirror gain of 4, and the thin bias mirrors were doubled in
area. The spread is now about 1.4 mV (comparator bench, tt, 10 samples,
schematic). One sample still keeps code 20 only 0.6 mV above -5 mV. No run with one device enlarged at a time was made.

Unit gate charge lifted VGF during the fall ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Wider units couple the 5 mV/ns ramp of AC into VGF through their gate
capacitance in moderate inversion. With 10 um units, 40 uA of reference
current and 3.2 pF, VGF sat 8 mV above its quiet value at the fall decision,
and the fall delay read 4.3 ns (comparator bench, tt, schematic). With 6.3 pF
the lift was 3.6 mV in a run with 7.5 um by 1.5 um units. It was not measured
on the final sizes. The lift is part of the fall delay that the bench
reports.

The clamp sets the fall delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the clamp carrying only about 1 uA at the trip, the array node sits
0.2 to 0.5 V under the cascode level while the units take the excess, and the
fall delay read 3.4 to 4.1 ns at tt (comparator bench, schematic). Taking the
clamp replica from a tap 5 squares under VCPF holds the node close to the trip
level and gave 2.7 ns at tt, 3.4 ns at ss_cold and 2.35 ns at ff_hot. The
clamp then carries about 10 uA at the trip, and its share of the reference
current drifts from 0.21 (ss_cold) to 0.26 (ff_hot), which moves the ss_cold
curve up and the ff_hot curve down by about 1.5 mV each. Raising the array
source from 60 to 80 uA, with the reference narrowed to keep the curve in
place, gives 2.47 ns at tt, 2.93 ns at ss_cold and 2.15 ns at ff_hot for
15 uA more from VDC. The first cut's 1.95 ns (tt) and 2.46 ns (ss_cold) were
not recovered. Note that the bench starts its delay ramp at -60 mV, so a
curve that sits lower reads faster. A run with the curve 25 mV lower read
1.3 ns at tt.

Clamp replica at L = 2 moved the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Replica devices at L = 2 against a clamp and cascode at L = 1 moved the
ff_hot fall curve 8 mV down and the tt curve 4 mV down (comparator bench,
schematic), leaving no ff_hot code above -5 mV. The replica is back at
L = 1.

Rejected output-stage changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A thin NMOS from YF to VSS driven by ZF, meant as positive feedback, latched
the fall output and every fall threshold measurement failed (comparator
bench, ss_cold, schematic). A thin NMOS clamp on YR with its gate on VBP drew
45 uA from VDD18 while disabled, because VBP floats high then (comparator
bench, tt, schematic). Both were removed. A thin PMOS clamp holding YF near
1.5 V, with its gate on VBN, saves 0.4 ns at ss_cold and is kept. Widening it
from 8 um to 20 um added capacitance and lost the gain.

Rise range with equal units
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Equal rise units give an 8 to 1 ratio of unit area between the top and bottom
codes, against 16 to 1 in the graded first cut. With the base equal to one
unit the lead range topped out at +1.01 V at ss_cold (comparator bench,
schematic). A base of 0.62 unit and a reference of half a unit give +0.25 to
+1.12 V with the lead and -0.38 to +0.59 V without it at ss_cold. A base of
half a unit put the lowest rise threshold below -0.7 V at ff_hot, out of the
bench's sweep.

1.11 Comparator pair, the version kept
--------------------------------------

The equal-unit pair of section 1.10 met the fall rows at every corner and
under mismatch, but in the efficiency testbench at tt (schematic, run of
21 December 2026, 02:29 UTC, on the working tree) it raised overhead_ma to
0.828 mA against the 0.8 mA limit of the maaduct specification, and its fall
delay was 0.5 to 0.8 ns longer. The graded pair of section 1.9 is kept, with
the comparator testbench of section 1.10 (settling band -30 to -5 mV, IBC of
the bias block at each corner). The kept pair then reads as follows
(comparator testbench, schematic).

==========================  ========  ========  ========
Figure                      tt        ss_cold   ff_hot
==========================  ========  ========  ========
fall_step_max_mv            2.57      2.67      3.34
fall codes below / above    8 / 6     4 / 7     8 / 8
fall_delay_ns               1.95      2.21      1.32
rise_delay_ns               2.49      2.53      2.32
rise_lead_max_mv            +1189     +1100     +1370
idle VDD18 / VDC (uA)       68 / 157  57 / 128  94 / 217
worst_thin_v (V)            1.837     1.843     1.828
==========================  ========  ========  ========

The step at ff_hot misses the 3.3 mV row by 0.04 mV. Ten mismatch samples
at tt gave steps of 2.50 to 2.72 mV with 6 to 10 codes below and 4 to 8
above the band (comparator testbench, schematic), so the mismatch rows are
met.

1.12 Bias, beta multiplier
--------------------------

Start-up kick stacked both diodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first start-up of the beta-multiplier core passed current from the PMOS
diode (PG) into the NMOS diode (NG) through a kick device. In the slow first
power-up of the bias bench at tt (schematic), IBC1 reached 90% of its final
value only at VDC = 2.97 V, because the kick path stacks the PMOS diode, the
NMOS diode and a VBE (about 3.3 V at working current). The kick now feeds NG
from VDC through a narrow PMOS, and the same run reaches 90% at VDC = 2.07 V
(2.15 V at ss_cold, 1.91 V at ff_hot).

IBP released at the enable edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the start-up node S clamped low in power-down, the gate that holds IBP
off until S falls opened at the enable edge, before the kick had run. In the
bias bench at tt (schematic) IBP reached 10% of its value 0.8 us before IBC1.
S is now held high in power-down and the kick path is opened by a series
enable device, so IBP follows IBC1 by 25 ns at every corner.

Kick overshoot on VREF
~~~~~~~~~~~~~~~~~~~~~~

A second kick that pulled PG toward VSS (w 0.42, l 20) together with a strong
NG kick (l 2) started the core in 0.3 us but drove IBC1 to 2.3 times its value
and VREF to 1.32 V at tt and 1.35 V at ff_hot, with VDD18 at 1.96 V at ff_hot
(bias bench, schematic), above the 1.95 V rating of the 1.8 V devices on VDD18.
The PG kick was removed and the NG kick set to l 4. VREF now overshoots by
0.7% at tt and VDD18 peaks at 1.806 V, with start-up in 0.92 us (tt), 1.24 us
(ss_cold) and 0.69 us (ff_hot).

Slow VREF and a heavy mirror gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every PMOS copy at L 15 and 2 pF on VREF, the core needed 1.4 us at
ss_cold before current flowed (PG discharged by MN2 alone) and VREF was still
7% low 3 us after the enable (bias bench, schematic). The sink, lead-follower
and replica copies are now short (L 5, sink copy narrowed by 8% to match) and
VREF has 0.5 pF, so VREF is within 0.02% 3 us after the enable at every
corner.

Bench measurements
~~~~~~~~~~~~~~~~~~

The first rising crossing of 90% of IBC1 caught the start-up overshoot and
reported 0.29 us at tt while the current later fell back to a quarter of its
value. The start time is now the last rising crossing before the settled
window. Trapezoidal integration made the measured branch currents alternate by
about 1.2% from step to step with a 5 ns step ceiling, so the bench uses Gear
integration. A measure vector named like a node (vrefr) hid the node voltage
v(VREFR) from later commands.

Limits met on the way
~~~~~~~~~~~~~~~~~~~~~

The g5v0d10v5 models are binned only up to L = 20 um, so long weak devices are
built from series devices. signoff refuses a deck that turns on the statistical
models itself, so VREF mismatch can only be run through a row with samples
(the ldo bench).

Supply sensitivity and the cascoded core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Without cascodes, VREF rises by 11.5 mV (1%) from VDC = 3.0 V to 3.6 V at tt
(bias bench, schematic). About half comes from MP1 against the MP2 diode and
half from MP3, through channel-length modulation at L = 15 um. A self-biased
cascode (PMOS cascodes in their own wells, gate PC set 0.4 V under PG by a
160 kohm resistor) cut this to 2.1 mV and kept every corner of the bias bench
working, but in the ldo bench with 10 mismatch samples at tt the DC operating
point then failed (gmin and source stepping both failed) in 4 to 6 runs, and
the transient operating point left the bias off with VREF at 0 V, so the AC
loop measurement found nothing. The uncascoded core converged in all 10 runs,
so it was kept. The ldo netlist and testbench were being changed during these
runs, so the comparison is indicative only.

1.13 Power control, power-up order
----------------------------------

The first power_control testbench run with the new order (schematic, tt) released EN_HV at VDD18 of 1.65 V. The bias current appears about 2 us before VREF has settled on its capacitor, and the LDO follows VREF, so the VDD18-good comparator reads good against a low VREF. The release now also waits for a timer that starts with the LDO enable (0.8 to 1.9 us from ss_cold to ff_hot), and VDD18 was 1.78 to 1.79 V at every release in the power_control testbench at tt, ss_cold and ff_hot (schematic).

A VDC guard made of a diode stack, whose hysteresis came only from a change of its bias current, dropped out when the LDO started and VDC sagged by about 0.1 V on the slow ramp (power_control testbench, tt, schematic). The LDO was enabled, discharged and enabled again once. The guard now senses a divider tap and shorts part of the divider once through, which by design lowers its threshold by a third of one VT, and the LDO is enabled exactly once during the ramp at every corner.

With a PMOS pull-up of L = 20 on the guard output, the pull-up lost to leakage below about 1 V at ss_cold, the cross-coupled discharge and LDO-enable gates came up in the released state, and EN_HV rose to 0.63 V at VDC of 1.0 V (power_control testbench, ss_cold, schematic). A 1 Mohm poly pull-up keeps the guard output at VDC at any supply, and the guard outputs now force ENL low and the discharge gate high directly, which is the VDC power-on reset. The resistor alone gave the sense stage so little gain that its output sat at mid-rail for about 2 us of the slow ramp, and the gates that read it chattered (same testbench and corner), so a Schmitt trigger now squares it. No early release was counted at tt, ss_cold, ff_hot, ss_cold at 85 C or ff_hot at 3.0 V (schematic). Below about 0.8 V of VDC at ss_cold the internal nodes still sit at leakage ratios, while EN_HV, RST_N and VDD18 stay below 0.02 V.

A pull-down on VDD18 through a resistor cannot make the brown-out dips, because the LDO answers with the pass device's full current and VDC, fed as a current source, collapses. The power_control testbench pulls the LDO's own reference down instead, through a second bias instance, so power_control keeps an undisturbed VREF and IBP.

The brown-out filter with 0.5 pF took EN_HV back 0.82 us after VDD18 crossed 1.5 V at ff_hot (power_control testbench, schematic), under the 1 us the architecture asks for. With 0.8 pF the delay is 1.13 to 2.19 us over tt, ss_cold, ff_hot and ff_hot at 3.0 V.

The bias netlist changed several times while these runs were made. The power_control figures above come from the versions on disk at the time of each run, and one pair of crossing runs (ss_cold at 85 C and ff_hot at 3.0 V) counted 6 early releases with an intermediate bias version, which did not recur with the next one.

1.14 LDO, margin over load
--------------------------

Error amplifier tail headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut used a g5v0d10v5 input pair at 20 uA a side. Its gate-source
voltage of about 1 V left the tail node at 0.19 to 0.20 V (ldo bench, tt,
schematic), under the tail's own VDSAT of 0.27 V, so the tail was in triode
and the pair ran in moderate inversion (gm 0.23 mS). The pair is now the
native nfet_05v0_nvt, and the tail node sits at 0.76 V (ss_cold), 0.79 V (tt)
and 0.82 V (ff_hot), 0.48 to 0.55 V over the tail's VDSAT (ldo bench,
schematic). The active load keeps 0.61 V or more over its VDSAT, least at
ff_hot and the lightest load.

The first native pair, with 10 um fingers and L 2, both on bin edges of the
native model, gave a DC operating point in the off state (VDD18 at 0 V) at
tt and 0.05 mA. Fingers of 12 um and L 3 converged.

Loop margin against load
~~~~~~~~~~~~~~~~~~~~~~~~

With the native pair the pair gm rose to 0.37 mS, and the first-cut
compensation (10 kohm, 6 pF) fell to 15.7 deg at 2 mA (ldo bench, ss_cold,
schematic). Above the nulling zero the loop gain flattens at about
beta gm1 RZ, and at heavy load the crossover then moves up to the pole of RZ
with the pass gate capacitance. A 5 kohm, 5 pF setting fixed heavy load but
gave 41.7 to 44.5 deg at 0.05 mA at all three corners, because the light-load
output pole (about 0.2 mA through the pass device) sits near 1 to 3 MHz.

The fix was a smaller pass device (350 um instead of 1 mm), which raises the
pole of RZ and the gate capacitance, with RZ 9.1 kohm and CC 9.9 pF. The
margin is now 56.8 deg at 2 mA and 72.4 deg at 0.05 mA at ss_cold, and 60.9
to 75.1 deg at every load from 0.05 to 2 mA at tt and ff_hot (ldo bench,
schematic). The crossover at the lightest load is 4.0 to 4.5 MHz. The 6 MHz of
the plan is not reached, because the comparator pairs now draw about 0.16 mA
from VDD18 rather than the 0.5 mA that the plan assumed, and the output pole
follows the pass current. The load step still reads 73 to 77 mV peak to peak
at the lightest load (ldo bench, every corner, schematic).

DC operating point of the AC runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The AC runs solve their own DC operating point. Several ldo bench runs
(tt, schematic) failed gmin and source stepping, and the transient fallback
settled with the bias core off, VREF at 0 V and VDD18 at 0 V, which gave a
loop gain of 0.002 and no crossover. A transient operating point with a 10 us
supply ramp and PD low also ended with the bias off. The bench now sets
nodesets on the running state (VREF, VDD18, the enables, IBL and the two
mirror gates of the bias core), and prints the loop figures only when the
operating point has VDD18 between 1.7 and 1.9 V, so a wrong solve leaves the
row unmeasured instead of passing.

1.15 Drive logic set pulse
--------------------------

The set pulse of drive_logic ended when gate_off fell, which follows GATE
through the blanking stack. Whether PH or RISE moved last decided which path
released LEAD, and in the short case the set pulse could end while GATE was
still rising, with the 1 um keeper holding it against the 2 um pull-down
pair (230 ps of margin at tt). LEAD now clears from gate_n, an inverter on
GATE itself, so the pulse lasts until GATE has crossed mid-rail, and the
keeper is 2 um. The drive_path testbench moves RISE 0.5 ns before, with and
0.5 ns after PH falling, and the own row drive_set_race holds the gate above
90% of VDC in each of those pulses.

1.16 Clock squarer inputs
-------------------------

The clamp nodes A1 and A2 follow the switch nodes down to -0.75 V, which put
2.3 V and more across the 1.8 V pull-ups and low detectors at tt (2.51 V on
XMU2 in the clock testbench with the node on its junction, schematic). Every
device on A1 and A2 is now thick-oxide. The clock testbench drives the nodes
from -0.75 V to VDC + 0.5 V through 5 ohm, and the worst 1.8 V device
voltage is 1.85 V at tt (row clock_thin_oxide).

1.17 Majority of the tracking windows
-------------------------------------

A tracking decision counted only 31 of its 32 flags, because the flag of the
last window cycle was not added before the comparison. That flag is now
counted, so a decision needs 17 of 32 and 16 is a tie. The logic testbench
feeds exactly 16 of every 32 flags and then 17, and fails on any code move
other than the widenings.

1.18 Measurement tests
----------------------

Mutations of the measurements that the first tests let through are now
caught: the better side taken in place of the worse one, EN_HV reassertions
dropped, forward or reverse charge counted without its gate and node
conditions, one cycle too many, the overhead without its external term or
with its sign flipped, the junction times doubled or swapped, the first fall
edge taken in place of the last, and a waveform holding nan. The efficiency
assumed a 500 ohm load, so a run at 250 ohm printed 44.9% and one at 1 kohm
157.4%. The load power now comes from the load current in the waveforms, and
an efficiency above 100% is refused.

1.19 Tuning logic supply current
--------------------------------

The tuning logic is cosimulated through ideal bridges, so its own VDD18
current is missing from overhead_ma. A Yosys synthesis of the logic on
sky130_fd_sc_hd (typical Liberty, no placement) gives 573 cells, 161 of them
flip-flops. At 41 fJ of clock-pin energy per flip-flop and cycle from the
typical Liberty, the flip-flops alone take about 90 uW at 13.56 MHz, or 50 uA
from VDD18. With the clock tree and data activity about twice that is
expected, so the estimate is 0.1 mA from VDC through the LDO. This is an
estimate, not a simulation, and it stays open until the flow gives the power
of the routed logic.

1.20 Fall search ended at its first step
----------------------------------------

In the efficiency testbench at tt (schematic) the fall search ended at fall
code 1 on both sides, and turn-off stayed about 13 ns early through the
window. A run of the first 80 cycles with the drive logic's internal nodes
saved showed the cause. At the safe rise code the rise comparator fired so
late that the switch turned on with its node already at -0.40 V and near the
end of conduction, so the minimum pulse ended with only 1.2 to 3.7 mA flowing.
The node then reached only -0.08 to -0.21 V, the turn-off flag read late at
the first search step, and the search ended. Once the rise steps moved
turn-on earlier, 17 mA was still flowing at turn-off, but only the majority
of 32 could move the fall code, one step per 35-cycle window.

An acquisition that steps both codes after the fall search was tried: the
rise code while the turn-on flag says late and the fall code while the
turn-off flag says early, ending at the first step at which neither asks for
a move, with the rise code settling at its first quiet turn-on flag (third
review round, T1). With its first form the fall code climbed to 24 at tt,
yet turn-off stayed 11 ns early (efficiency 78.7%, efficiency testbench, tt,
schematic, run from the working tree), which led to section 1.21. In the CI
rehearsal on commit 3984a3f (joint steps, no clamp-gate capacitor) the
efficiency testbench at ff_hot ended acquisition at fall code 24 and rise
code 7 with 16.9% reverse charge against the 3% row (efficiency 77.5%),
because the turn-off flag reads early after a late turn-off at the high rise
codes (section 1.23). The joint steps were withdrawn. Acquisition now runs
the fall search a second time after the rise steps (section 1.25).

1.21 Fall decisions cut short by the clamp gate
-----------------------------------------------

The fall output went inactive with the node at -50 mV even at fall code 24,
whose static threshold is +18 mV. A block testbench of one carrier cycle
(node onto its junction at -0.66 V, then the switch at -80 mV, then a ramp to
+60 mV at 7 mV/ns) gave decisions at -41, -56 and -62 mV for fall codes 24,
12 and 1 at tt, and -49 to -63 mV at ff_hot, against static thresholds of
+18, -21 and -77 mV (schematic). The clamp gate VCL, a diode node at 5 uA,
was dragged down by the clamp devices while AC sat on the junction
(2.44 V to 1.02 V) and took about 10 ns to recover, and the fall decision came
while it was still low. With the decision compressed under -40 mV, no fall
code could hold the switch on up to the current zero.

A 1 pF MIM capacitor on VCL was tried. The same testbench (now
benches/fall_reach.sp) then gave -52 and +36 mV at fall codes 1 and 24 at
tt, -41 and +40 mV at ss_cold and -63 and +44 mV at ff_hot (schematic), and
the new rows fall_reach_late and fall_reach_early held these ends. Without
the capacitor the late row reads -40.2 mV at tt and fails, and it stays open
in signoff/pending. A capacitor on the cascode gates as well (VCPR and VCPF)
moved the decisions less than VCL alone did.

With the capacitor the comparator testbench's fall delay rose from 1.3 to
2.2 ns to 4.1 to 4.25 ns, because its delay ramp also follows a dive of the
node from 2 V, and the bounce had been ending that decision early. The
delay that the testbench reports is therefore shortened by the same fault.

The capacitor was first withdrawn, because of what it exposed in the whole
macro (section 1.23). It is kept since the turn-off sampler was mended
(section 1.25).

1.22 Rise comparator at its lowest codes
----------------------------------------

A step of the node onto the junction without the lead, at rise code 1 and
tt, fired the rise output after 17 ns (-0.65 V) and 39 ns (-0.45 V), and
not at all at -0.35 V. At codes 2 and 3 the delay at -0.65 V was 6.9 and
5.1 ns (block testbench, schematic). The units carry only about 20 uA at the
trip point in strong inversion, and the unit gate reference sags by about
0.1 V through the unit gate capacitance as the node dives, then recovers with
a time constant near 90 ns. This is why turn-on at the safe code comes near
the end of conduction (section 1.20). A 1 pF capacitor on the rise cascode
gate VCPR cut the testbench's rise delay from 2.49 to 1.97 ns at tt but
raised the fall delay at ff_hot from 1.32 to 2.04 ns, and was not kept.

1.23 Turn-off sampler at the settled rise codes
-----------------------------------------------

With the clamp-gate capacitor of section 1.21 and the joint acquisition of
section 1.20, the efficiency testbench (schematic, runs of 21 December 2026
from the working tree) ended acquisition at fall code 24 and rise code 8 on
both sides at tt, and gave 25.4% reverse charge at tt, 37.1% at ss_cold and
38.0% at ff_hot, with efficiency 77.1%, 74.1% and 70.2% and VDC falling by
17 to 29% across the window. The turn-on flag read late at every rise code,
so the rise code went to 8, where the rise threshold without the lead is
highest. After a late turn-off the node then did not rise past that
threshold before the turn-off sampler closed, the turn-off flag kept reading
early, and the fall code climbed to its end. Without the capacitor the fall
decisions could not pass -40 mV, which had hidden this. The turn-off sampler
must read late after a late turn-off at every rise code where acquisition
can settle, before the fall decisions are allowed to reach the current zero
(mended in section 1.25).

1.24 Drawn pair in the whole macro
----------------------------------

The efficiency testbench was run on the extracted pair of the first
floorplan of section 6, with the acquisition and turn-off sampler of this
section's earlier entries (runs of 21 December 2026, 11:40 to 12:50 UTC,
from the working tree of commit f4e6328 with the pair's layout key added).
At tt it gave 79.8% and 0% reverse charge, with turn-off 6.3 ns early, and
at ff_hot 77.3% and 0%. At ss_cold it gave 14.8% reverse charge and 36 of
64 active cycles. The drawn pair's fall comparator is 1.4 to 2.0 ns slower
than the schematic's, which moved turn-off later, and at ss_cold past the
current zero. The turn-off flag then still read early at rise code 8
(section 1.23), so the fall code stayed up and the switch conducted in
reverse. The drawn pair therefore needs the turn-off sampler mended before
it can stand in the whole macro.

With the changes of section 1.25 the drawn pair (hand-placed fall output
group and clamp-gate capacitor of section 6) failed at ss_cold in the
whole macro. The safe-state testbench gave 9 of 100 cycles with one pulse
per switch, 274.5% reverse charge and VDC at 2.62 V, and an efficiency run
with the earlier logic gave 162.7% reverse charge with VDC at 2.67 V (runs
of 21 December 2026, 13:00 to 13:45 UTC, from the working tree). The same
circuit on the schematic pair met both testbenches at every corner. The
cause was not found in the time left. The whole-macro testbenches therefore
still simulate the schematic pair, and comparator_pair_in_macro stays open.

1.25 Clamp-gate capacitor, later turn-off sample, second fall search
--------------------------------------------------------------------

Three changes together let turn-off reach the current zero. The 1 pF MIM
capacitor XCL on the clamp gate VCL is kept (section 1.21). The turn-off
sample delay td of drive_logic went from about 5 ns to about 15 ns (XRd from
29 um to 130 um), because after a late turn-off the rise comparator takes
about 10 ns to release while its array node climbs back from the clamp
level, and a 5 ns sample read early at the high rise codes (section 1.23).
Acquisition runs the fall search a second time after the rise steps, at the
settled rise code, because the first search ends at its first step when the
switch turns on near the end of conduction (section 1.20). The second search
steps the fall code up every 4 cycles while the turn-off flag says early and
ends when it does not, or at fall code 24, and the rise code is held in it.
The change had an independent review, run apart from its design (fourth
review round).

The efficiency testbench on the schematic pair (runs of 21 December 2026
from a work tree of commit f4e6328 with these changes) gave the
figures below. Turn-off now comes at the current zero (junction_off_ns 0)
and the locked stretch row of 80% is met at every corner.

===========  ==========  ========  ==========  ==========  ===========
Corner       Efficiency  Reverse   Fall codes  Rise codes  Acquisition
===========  ==========  ========  ==========  ==========  ===========
tt           82.2%       0%        12, 12      5, 5        114 cycles
ss_cold      83.3%       0%        7, 7        6, 6        108 cycles
ff_hot       80.2%       0.0004%   13, 13      6, 6        105 cycles
===========  ==========  ========  ==========  ==========  ===========

Acquisition now takes 105 to 114 cycles after PD falls against 56 to 74
before, and the worst case from the reset release is 135 cycles (fourth
review round, R4), so it still ends well before the wake window at cycle
300. The efficiency testbench's stop time went from 250 to 280 cycles to
hold that worst case, and its stop condition still ends typical runs
earlier. The comparator testbench's fall delay rose to 4.1 to 4.4 ns
(schematic), because the bounce of VCL no longer ends the decision early.
The tuning absorbs it, because the fall code settles mid-range.

The drive_path testbench gives a sample delay of 15.7, 17.3 and 14.3 ns at
tt, ss_cold and ff_hot, with turn-on and turn-off paths unchanged (1.2 to
1.5 ns). Its cycle with an early turn-off had held RISE only 10 ns past
FALL, and its sample-delay measure found the close of the previous cycle's
window, so both were moved with the longer delay. XCL is one more device
ahead of the unit arrays in the netlist, which changed every later mismatch
draw. With the new draw, sample 8 of the comparator testbench leaves 3 fall
codes above the settling band against the row's 4 (fall_range_above, open).

1.26 Drawn pair at ss_cold: clamp gate at enable and the release of XAF
-----------------------------------------------------------------------

The safe-state testbench at ss_cold on the drawn pair (section 1.24) was
run again with the internal nodes of side 1 written out, next to the same
deck on the schematic pair (runs of 21 December 2026, 16:55 to 17:15 UTC,
82 cycles, from the working tree of f481777). Two faults showed.

The clamp gate VCL was held at VSS while the pair was disabled, and after
EN_HV rose the 5 uA of XMPLB had to charge XCL and its wiring to about
2.4 V. This took about ten cycles, and the switches start about five
cycles after EN_HV. A low VCL lets XAF fall further and slows its release,
so the first turn-offs came late, the switch conducted in reverse, VDC fell
from 2.93 V to 2.1 V, the brown-out detector took the macro back to reset,
and the cycle repeated. The disable device XMNLX was replaced by XMPLX,
which parks VCL at VDC, and VCL then settled within the first cycle (2.30
to 2.47 V at ss_cold, schematic). A high VCL errs toward early turn-off.
In the CI run on a clean clone of da49b03, however, the powerdown
testbench at ff_hot and 85 C did not finish within its time-out with
XMPLX in place, and there was no time left to find why, so XMNLX is back
and the fault stands open (comparator_pair_in_macro).

With VCL mended the drawn pair still failed (42 of 100 single-pulse cycles,
274% reverse charge at ss_cold). At the safe rise code the switch turns on
about 8 ns after the node reaches its junction, and the fall comparator then
has to release XAF from about -0.63 V to about 1.7 V before it can switch.
On the drawn pair this took 10 ns against 5 ns on the schematic, because
the extracted array node carries 0.26 pF of wiring, and the clamp that
recharges it and NFF is bounded at 100 uA. The bounce of VCPF through the
cascode added to it, because the cascode then needs XAF higher still. A
block testbench with the node 8 ns on its junction and then ramping
through zero at 20 mV/ns gave a fall decision 4.3 ns after the zero
crossing on the schematic and 7.3 ns on the drawn pair (ss_cold).

Two changes to the fall clamp were tried on the drawn pair. The table below
gives the block testbench's delay (ss_cold), the comparator testbench's fall
delay (extracted, three corners) and the whole macro on the drawn pair (efficiency runs of 21 December 2026, 18:17
to 19:47 UTC, working trees).

=================================  ===========  ===========  ==========================
Change                             Block delay  Fall delay   Whole macro, drawn pair
=================================  ===========  ===========  ==========================
XMPLX alone                        7.3 ns       5.4-5.6 ns   safe state failed, ss_cold
XMPLX, XMLIMF L 2 to 0.5 um        4.1 ns       5.3-5.5 ns   safe state met, ss_cold;
                                                             fall code 21 at ff_hot,
                                                             8.0% reverse; acquisition
                                                             did not end at ss_cold
XMPLX, short XMLIMF, 1 pF on VCPF  3.4 ns       3.4-4.2 ns   fall code 22 at ff_hot,
                                                             13.9% reverse; acquisition
                                                             did not end at ss_cold
=================================  ===========  ===========  ==========================

The second row keeps the width of XMLIMF, which raises the clamp's bound
from 100 uA to about 400 uA, and the third halves it as well.
Both brought the fall decisions earlier in the macro's ramp (about 18 and
28 mV at code 24 in the fall_reach testbench at tt), so the second fall search had
to climb further. It did not stop where turn-off reached the current zero,
because the drawn rise comparator released 12 to 14 ns after a late
turn-off, while the turn-off sample closes 14.3 ns after the gate falls at
ff_hot, and the turn-off flag kept reading early. The search then ran the
fall code to 21 and 22, where the switch conducts in reverse. Neither
change was kept, and the whole macro still simulates the schematic pair.
The next step is a turn-off sample that outlasts the drawn rise
comparator's release, or a faster release (the rise clamp XMLIMR has the
same 40 uA bound).

The capacitor on VCPF was first placed among the reference capacitors,
where the router moved the LEAD input beside LEADB (7 fF). The edge of
LEAD then took LEADB 0.2 V below VSS, and a 1.8 V device saw 2.01 V.

2 Simulation time
=================

The first circuit's whole sign-off run took 7.5 to 8.3 s of analysis per
carrier cycle in its long testbenches, with eight runs in parallel on eight
cores (schematic, xtrtol 3, 0.4 ns step ceiling), and its CI run took 3025 s.
Its timing testbench ended before RST_N was released and so timed quiet
cycles. It now times cycles 33 to 53 after PD falls. On the first circuit at
tt (schematic, with four to six other runs on the machine) that gave 8.84 s,
555 time points and 2519 Newton iterations per active cycle at xtrtol 3, and
5.68 s, 326 points and 1714 iterations at xtrtol 7.

The repaired macro holds more devices (a comparator pair of 139 MOSFETs, a
power_control of 97). The efficiency testbench at tt took 1631 s of analysis
for 148 cycles (11.0 s per cycle, schematic, six to eight runs in parallel),
at ss_cold 2052 s and at ff_hot 1752 s. xtrtol 7 was tried on the three
efficiency runs of the equal-unit pair: at tt only 1 of 64 window cycles
counted as tuned, against 64 of 64 at xtrtol 3 with the same netlists,
because the fall code never left its start value, and at ff_hot none did.
xtrtol 7 is therefore not adopted, and the 2.5 s per cycle of the
architecture and the 35 minutes of CI stay open (sim_time_budget,
ci_wall_time).

The CI run on a clean clone of commit 28bc5fe started at 03:00 UTC. Its
safe-state testbenches stopped at their 30-minute limit under eight parallel
runs, and its wake testbenches were still running after 76 minutes. The time
limits are now 70 minutes for efficiency, 110 for wake, 60 for safe state
and 75 for power-up, and a whole CI run is expected to take about 90 minutes
on eight cores.

A second .ci/run on a clean clone of commit 184b6db (21 December 2026, from
06:08 UTC, with up to six other simulations of this work on the same eight
cores) spent 6483 s in the sign-off's spec group. Every whole-macro row was
met at every corner, and the run failed only because three own rows on the
efficiency testbench gave no reason for ignoring the corner's supply, which
the sign-off requires. Those rows now give it. The wake testbench was the
longest run, at about 70 minutes of one core for 372 cycles, and the
power-up with PD high, which started last, ran 230 cycles. The wake
testbench now takes its load pulse in tracking and stops when its window
closes (327 cycles), the power-up testbench stops 43 cycles after the
release, and the two configurations run side by side.

The .ci/run on a clean clone of commit 32e5a91 (21 December 2026, from
09:27 to 10:27 UTC, with nothing else running on the eight cores) took
61 minutes in all and 3547 s in the spec group, with the comparator pair's
configuration beside it (DRC 45 s, spec 126 s, faults 35 s). The wake
testbench was again the longest run. Every row was met or stood under its
pending line, except that the pending line of fall_step_at_settling had
nothing failing under it (its rows judge the ten tt samples, all met), which
the sign-off refuses. That line was removed afterwards, and the run was not
repeated in the time left. The 35 minutes of the plan are still missed
(ci_wall_time).

The .ci/run on a clean clone of commit b510e39 with the shared lock beside
it (21 December 2026, from 13:49 UTC, with three other simulations of
this work on the same cores for its first 25 minutes and two for its last
20) took 3711 s in all and 3649 s in the maaduct spec group. Both
configurations ended SIGNOFF OPEN. The second fall search made acquisition
40 to 50 cycles longer, and the efficiency testbench now runs about 180
cycles at each corner.

The .ci/run on a clean clone of commit 3c7e066 with the shared lock beside
it (22 December 2026, from 15:20 UTC, with nothing else of this work
running on the eight cores) took 1274 s in all and 1233 s in the maaduct
spec group. Both configurations ended SIGNOFF OPEN, and every figure that
the README's results table had quoted from the run of b510e39 came out the
same, to the digits quoted. The efficiency testbench took 627 to 682 s of analysis at
the three corners for about 180 cycles (3.5 to 3.8 s per cycle), and the
wake testbench 1132 to 1228 s. No CI run on two cores has been made, so
ci_wall_time stays open.

3 Attempts on rows not met
==========================

The rows and figures below are open in signoff/pending. Each attempt is
listed with its result. The fall step at ff_hot is open as fall_step_ff_hot,
because its row judges the tt samples only.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Row
     - Attempt
     - What was tried and its result
   * - efficiency_window_vdc
     - 1
     - The transmitter loop of the testbench gained a proportional part,
       held with the integral part at the freeze. VDC still moved by 2.4%
       (tt), 3.8% (ss_cold) and 2.2% (ff_hot) across the window, because
       the codes still moved in it (section 4).
   * - fall_step_at_settling
     - 1
     - Graded fall array (section 1.9): 2.57 to 3.34 mV, 3.34 mV at ff_hot.
   * - fall_step_at_settling
     - 2
     - Equal units (section 1.10): 2.97 to 3.15 mV and every sample met,
       but overhead_ma at tt rose to 0.828 mA (section 1.11).
   * - fall_reach_late
     - 1
     - 1 pF on the clamp gate VCL (section 1.21): +36 to +44 mV at every
       corner, met, but the whole macro then conducted in reverse (25 to
       38%, section 1.23), so the capacitor was withdrawn.
   * - fall_reach_late
     - 2
     - The same capacitor kept, with the turn-off sample delay lengthened
       and a second fall search (section 1.25). The row is met at every
       corner, on the schematic and on the drawn pair (+47 to +54 mV,
       extracted), and efficiency reached 80.2 to 83.3% with no reverse
       charge.
   * - efficiency_window_vdc
     - none
     - Not an attempt on this row. With turn-off at the current zero
       (section 1.25) VDC still moved by
       2.2% (tt), 2.6% (ss_cold) and 1.9% (ff_hot) across the window,
       because the first widening and the tracking decisions fall in it.
   * - comparator_pair fall_delay
     - 1
     - Grouped rows for the drawn pair (section 6): 3.27 to 3.64 ns
       extracted against 2.6 ns, from 5.36 to 6.25 ns in the first
       floorplan.
   * - comparator_pair fall_delay
     - 2
     - Fall output group placed by hand in one row under short metal 2 and
       metal 3 straps (section 6): 3.01, 3.32 and 2.89 ns at tt, ss_cold
       and ff_hot, extracted. Removing all of YF's wiring from the
       extracted netlist still left 2.96 ns at ss_cold, and the rest sits
       in the kit cells' own drain and well capacitance, so the row needs a
       change to the fall stage's sizing.
   * - comparator_pair fall_delay
     - 3
     - Clamp limiter XMLIMF shortened to L = 0.5 um at half the width, and
       a 1 pF capacitor XCPF on VCPF (section 1.26): 3.37, 3.62 and
       4.23 ns at tt, ss_cold and ff_hot, extracted. The fall decisions
       came about 25 mV earlier in the whole macro, acquisition on the
       drawn pair ran the fall code to the top of its range, and the
       change was withdrawn. The row stands as unmet with 5.42 to
       5.55 ns after three attempts.

4 Known misses
==============

The first fall search still ends at its first step (section 1.20), and the
second search after the rise steps sets the fall code (section 1.25). A
single early flag can end that search past the optimum, because it decides
on one flag (fourth review round, R5).

The efficiency row asks for extracted comparators, and the kept circuit
with the drawn pair in both sides fails in the whole macro at tt, ss_cold
and ff_hot, so the whole-macro testbenches simulate the comparator pair's
schematic (comparator_pair_in_macro in signoff/pending). At tt every
turn-on reads late, the rise code reaches 8, and there the drawn rise
comparator releases so late that the switch turns on with its node at VDC
and VDC collapses. At ss_cold the clamp gate starts at VSS after enable,
the first turn-offs come late, and VDC collapses, with restarts (section
1.26). At ff_hot the drawn rise comparator stays active past the turn-off
sample, so late turn-offs read early, the fall code climbs past the
current zero, and the reverse charge exceeds 3%. The efficiency,
reverse-charge, wake-up and load-step rows are therefore not met on the
extracted pair. The tt and ff_hot figures of section 1.24 are of an
earlier circuit.

The rise comparator delay (2.3 to 2.5 ns) takes the whole 2.5 ns turn-on
budget, so the rise output fires with the node at about -0.4 V (figure
rise_offset_mv) and the switch turns on about 1.5 ns late. At its lowest
codes it answers a step onto the junction only after 5 to 39 ns (section
1.22).

VLEAD follows a VBE and moves from 0.77 V (ss_cold) to 0.60 V (ff_hot), and
the bias block draws 63 uA at ff_hot against about 50 uA.

drive_logic holds 75 transistors against about 60. Gate drive is 0.87 mW at
ff_hot (drive_path testbench, schematic), over the 0.8 mW budget, which is
set at 3.3 V.

The tuning logic is instanced beside maaduct_control inside maaduct rather
than in it, so that the safe-state testbench can hold the codes without a
switch in the product.

Under mismatch the second side can end acquisition up to 4 cycles after
the first, and the efficiency window then holds cycles in which its fall
code is still at its start value (section 7).

5 Crossings
===========

Each block testbench was run once at four crossings (make crossings,
schematic, runs of 21 December 2026 from the working tree before the
clamp-gate capacitor of section 1.21): ss at 85 C and 3.0 V (A), ff at 85 C
and 3.0 V (B), ss at 0 C and 3.0 V with low resistance and capacitance (C),
and ff at 85 C and 3.6 V with high resistance and capacitance (D). The table
below gives the rows that the testbenches print. The comparator at A was
run again on the kept netlist, because the first run saw a trial capacitor
on VCPR.

==================================  ==========  ========  ========  ========  ========
Row (limit)                         Testbench   A         B         C         D
==================================  ==========  ========  ========  ========  ========
comparator_thin_oxide (1.95 V)      comparator  1.839     1.830     1.843     1.828
fall step, nominal (3.3 mV)         comparator  2.62      2.77      2.69      3.31
clock_thin_oxide (1.95 V)           clock       1.845     1.851     1.898     1.837
drive_set_race (90%)                drive_path  99.997    99.998    99.998    99.998
bias_startup (5 us)                 bias        1.133     0.882     1.113     0.766
bias_start_on_ramp (2.5 V)          bias        1.936     1.898     2.189     1.866
ldo_phase_margin 0.05 mA (45 deg)   ldo         74.1      73.5      72.0      73.9
ldo_phase_margin 0.5 mA (45 deg)    ldo         71.4      76.6      71.9      69.9
ldo_margin_heavy 2 mA (45 deg)      ldo         63.6      71.6      64.7      60.8
ldo_tail_headroom (0.1 V)           ldo         0.489     0.477     0.500     0.543
ldo_startup_peak (1.95 V)           ldo         1.805     1.800     1.819     1.840
order_release (1.71 V)              power_ctl   1.776     1.776     1.785     1.779
order_vdc_drop (0.3 V)              power_ctl   0.133     0.107     0.096     0.126
brownout_filter (1 us)              power_ctl   1.844     1.121     1.338     2.097
powerdown_current (5 uA)            powerdown   0.027     0.138     0.027     0.166
==================================  ==========  ========  ========  ========  ========

Every row at every crossing is met. The power_control rows on early
releases, false resets, brown-out reset and re-release were met at every
crossing. In the first run at C the LDO's AC operating point failed at
0.05 mA and 0.5 mA (gmin and source stepping), and the fallback found the
regulator off, so no loop figures were printed at 0.05 mA. The nodesets
that the testbench placed inside the bias core were the cause. Without them
the solve converges at all five corners (ldo testbench, schematic, runs of
21 December 2026 from the working tree), and the C column gives those
figures. The fall delay at C was 2.86 ns against 1.0 to 1.3 ns at the other
crossings, which puts the turn-off path at about 4.3 ns. The comparator
testbench keys its bias current on the supply alone, so at B it uses the
ss_cold current.

The fall_reach testbench was run at the four crossings on the drawn pair
(extracted, same day). At fall code 24 the decision came at +20.6, +15.9,
+7.6 and +2.9 mV (A to D), and at fall code 1 at -22.7, -26.5, -29.1 and
-39.6 mV, so fall_reach_late and fall_reach_early are met at every crossing.

VDC sag (vdc_sag testbench, tt, schematic, whole macro with the logic
cosimulated): the carrier amplitude was cut by 1.5 V for 5 us after the
first release. VDC fell to 1.58 V and VDD18 to -0.010 V, and VDD18 stayed
under 1.5 V for 4.42 us. RST_N and EN_HV were taken back once, by the VDC
guard at VDC of 2.0 V (VDD18 still 1.646 V), and released once, 2.73 us
after the carrier returned, with VDD18 at 1.830 V. All of the last 20 cycles
had one pulse per switch, and VDC ended at 3.365 V. The run took 6.8 s of
one core per carrier cycle. A sag that deep is taken back by the VDC guard
before the brown-out filter acts, so the filter was not exercised here.

6 Comparator pair layout
========================

The pair is drawn by layout/comparator_pair.tcl (make layout) from the
kit's device generators, with the sizes read from the netlist when the
script runs. The fall and rise unit arrays are common-centroid with dummies
and a guard ring tied to VDC, the unit sources reach AC and the fall
reference reaches VSSF by their own lines, and every port is labelled in the
top cell. The units XMRU1 to XMRU4 are 0.5 um wide and cannot be halved, so
they are drawn whole in the middle of the rise array. The figure
doc/figures/comparator_pair_layout.png is made by layout/plot_layout.py
(make layout-figure).

The table below gives the drawn pair's figures (signoff runs of
signoff/comparator_pair.toml, extracted capacitance only, on the working
trees of 21 December 2026). The first two columns are without the
clamp-gate capacitor XCL. The third holds the hand-placed fall output group
and the fourth adds XCL, which is the layout kept.

================================  =======  =======  ===========  =======
Figure                            First    Rows     Hand-placed  Kept
================================  =======  =======  ===========  =======
area (um2)                        107,389  85,543   84,661       84,661
wiring capacitance (fF)           4,650    3,456    3,382        3,429
fall delay, tt (ns)               5.65     3.40     3.01         5.38
fall delay, ss_cold (ns)          6.25     3.64     3.32         5.37
fall delay, ff_hot (ns)           5.36     3.27     2.89         5.48
fall_reach_late, tt (mV)          none     +3.0     -1.9         +47.4
worst 1.8 V device voltage (V)    1.84     1.92     1.91         1.91
================================  =======  =======  ===========  =======

DRC (Magic and the kit's KLayout deck) and LVS are clean. The fall delay
misses its 2.6 ns share of the turn-off path (row fall_delay, open). A test
that removed the extracted capacitance net by net showed that YF, ZF, XSF,
FALL, VCPF, VCL and NFF set the fall delay, at about 50 ps per fF on YF. The
fall output group (XMYXF, XMMIF, XMLDF and both output inverters) was then
placed by hand in one row, directly above the fall stage, with YF and FALL
on metal 2 straps and ZF on metal 3. This took 0.3 to 0.5 ns off, but
removing all of YF's wiring from the extracted netlist still left 2.96 ns at
ss_cold, and most of the rest is in the kit cells' own drain and well
capacitance, so the row needs a change to the fall stage's sizing. With XCL
the testbench's fall delay rose to 5.4 to 5.5 ns, because the bounce of VCL
no longer ends the decision early (schematic 4.1 to 4.4 ns). XCL sits in the
clamp replica row, with its plate pins facing the channel that already
carries VCL and VSS. The generator routes through a track allocator over
metal channels, which is more than the short script of explicit routes that
the plan asks for (comparator_pair_script).

The faster hand-placed group without XCL read -1.9 mV at tt on
fall_reach_late, which the slower first layout had passed only because its
fall path was slow. With XCL the row reads +47.4, +54.1 and +50.3 mV (tt,
ss_cold, ff_hot), and fall_reach_early -37.9, -20.4 and -55.7 mV.

The planted layout slip runs YF over the AC trunk on metal 5. Without XCL it
was not caught (fall_reach_early -11.9 mV at ss_cold under it). With XCL,
fall_reach_early reads -2.0 mV at ss_cold under it against -10 mV, so the
fault is caught. Under the slip the fall delay is 6.3 to 7.0 ns.

Layout failures met: a Tcl procedure named snap replaced Magic's own
command and broke the kit's generators, so helper procedures take names that
Magic does not use. A snaked res_high_po from the generator extracts
4.16 um plus 0.02 um per bend shorter than its segments, so each segment is
lengthened to match, because LVS compares resistor lengths within 1%.
Flipping the 0.15 um inverters broke metal 3 and metal 4 spacing, because
their diffusion columns are too close for two via stacks, so only longer
devices are flipped. A Magic via4 painted 0.8 um square writes no cut to the
GDS, so vias on metal 5 are painted 1.2 um square. Packing the output row at
0.5 um brought the tap ring of the thick XMMIF within the 0.825 um rule of
the thin XMLDF's n-well, so that row keeps 0.8 um gaps. A flipped second
inverter put its source via stack beside the FALL drain riser, so its
source is tied to its tap ring on local interconnect. XCL's plate pins
first faced up and pushed the VCL trunk to the cell's edge, which moved
other routes, so they face down and a trunk may cross its own net's top
plate.

7 Whole macro under mismatch
============================

The efficiency testbench was run with 5 fixed-seed mismatch samples at tt
(make mismatch, on the schematic comparator pair, run of 21 December 2026,
11:32 to 12:33 UTC, from commit f4e6328). The table below gives each run.

==========  ==========  =======  ======  ==========  ==========  ========
Run         Efficiency  Reverse  Active  Fall codes  Rise codes  Late off
==========  ==========  =======  ======  ==========  ==========  ========
nominal     76.24%      0%       64      3, 3        6, 6        13.26 ns
sample 1    76.94%      0%       64      3, 3        8, 8        13.00 ns
sample 2    75.81%      0%       60      3, 3        7, 6        13.49 ns
sample 3    75.94%      0%       60      3, 3        6, 7        13.48 ns
sample 4    75.90%      0%       60      3, 3        7, 6        13.59 ns
sample 5    76.42%      0%       60      3, 3        8, 6        13.26 ns
==========  ==========  =======  ======  ==========  ==========  ========

Efficiency (70% minimum) and reverse charge (3% maximum) are met in every
sample. The own row function_mismatch (64 of 64 active cycles) is missed in
samples 2 to 5. In each of them one side took more rise steps and ended
acquisition 4 cycles after the other. The window starts one cycle after the
first side ends, so its first 4 cycles still hold the later side at fall
code 1, which active_cycles does not count, although every gate rose exactly
once in each of the 64 cycles. The miss stays listed (function_mismatch).
The last column is junction_off_ns, the junction conduction after turn-off.

8 Rise code forced to each end
==============================

The forced-codes testbench holds both codes with resistors in place of the
tuning logic and measures cycles 70 to 170, with the transmitter frozen from
cycle 70 (make forced-codes, schematic, run of 21 December 2026 at tt on the
working tree of commit b510e39). The fall code was held at 12, where
acquisition settles at tt. The table below gives both ends of the rise
range.

==========  ==========  =======  ============  ============  ==========
Rise code   Efficiency  Reverse  Junction on   Junction off  One pulse
==========  ==========  =======  ============  ============  ==========
1           74.3%       6.13%    6.97 ns       0 ns          100 of 100
8           82.2%       0%       1.09 ns       0 ns          100 of 100
==========  ==========  =======  ============  ============  ==========

The rise range moves turn-on over about 6 ns of junction conduction. At
rise code 1 the switch turns on late and the same fall code conducts 6.1%
in reverse, so the right fall code depends on the rise code, which is why
the second fall search runs at the settled rise code (section 1.25). The
runs at ss_cold and ff_hot were not made (forced_rise_code).


9 PD pulses in each tuning phase
================================

The PD pulse testbench (benches/pd_toggle.sp, make pd-toggle) wakes the
whole macro at cycle 10, drives PD high again for 40 cycles (2.9 us) at a
chosen cycle and measures the second wake. A trace of the same testbench
without the pulse placed the phases at tt. The first fall search ran from
cycle 48.4 to 52.4 and the rise steps from there to cycle 76.5. The second
fall search ended at cycle 124.5, and tracking followed. One pulse was then
placed in each phase (run of 21 December 2026 at tt on commit 75b7493,
schematic pair, before the changes of section 1.26). The table below gives
the second wake after each pulse.

==============  ==================  ============  =========  ======  ============  =========  ======
Pulse at cycle  Phase               Release       VDD18 at   Stray   Acquisition   One pulse  Codes
                                    after fall    release    pulses                in 30      at end
==============  ==================  ============  =========  ======  ============  =========  ======
50              first fall search   35.7 cycles   1.804 V    0       114.4 cycles  30         13, 6
64              rise steps          35.7 cycles   1.804 V    0       114.4 cycles  30         13, 6
100             second fall search  35.6 cycles   1.804 V    0       114.4 cycles  30         13, 6
150             tracking            35.6 cycles   1.804 V    0       114.4 cycles  30         13, 6
==============  ==================  ============  =========  ======  ============  =========  ======

EN_HV and RST_N were taken back 3 ns after PD rose, and VDD18 was at 0 V
with every code at 1 when PD fell again. No release was early, and VDD18
stayed above -20 mV. Acquisition took as long as after the first wake.
Stray pulses are counted from the takeback of EN_HV and RST_N to the
release, so that a pulse already under way at the PD edge, 3 ns earlier, is
not counted. Only tt was run.
