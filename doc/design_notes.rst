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

In the first cycles after PD falls, before the LDO has started, VDD18 was
seen at -0.2 to -0.4 V in a tt run with the codes held. The discharge switch
has let go, and the comparator input devices, whose sources sit on the switch
nodes, pull VDD18 toward the -0.7 V of the conducting drain junctions. The
LDO takes VDD18 to 1.8 V within about 30 cycles, and no block was seen to
misbehave, but the excursion forward-biases junctions on VDD18 and is open.

1.7 Efficiency testbench at ff_hot
----------------------------------

In the first whole sign-off run the efficiency testbench at ff_hot had not
finished after 60 minutes, while tt and ss_cold finished in about 22 minutes
each (1290 s and 1374 s of analysis time for about 170 cycles, under eight
parallel runs). The run was stopped by the time limit, so no waveform was
kept and the cause is not analysed yet. The testbench limit is now 50 minutes,
so that CI stays under an hour, and the efficiency, reverse-charge and
function rows are open in signoff/pending for ff_hot.

1.8 Measurement windows
-----------------------

The wake measurement refused all three corners of the first whole run,
because its load-step window ended exactly at the end of the run and the last
time point fell a few femtoseconds short of it. The window now ends one cycle
earlier. The side cycles of every window also started one period early, which
a unit test now catches.

2 Simulation time
=================

The table below gives the analysis time of the long testbenches in the first
whole sign-off run, with eight runs in parallel on eight cores (schematic,
xtrtol 3, 0.4 ns step ceiling).

======================  ========  ===========  ==================
Testbench and corner    Cycles    Analysis s   Seconds per cycle
======================  ========  ===========  ==================
efficiency, tt          about 170 1290         7.6
efficiency, ss_cold     about 182 1374         7.5
wake, tt                372       3071         8.3
wake, ss_cold           372       2938         7.9
wake, ff_hot            372       3061         8.2
======================  ========  ===========  ==================

This is about three times the 2.5 s per cycle of the architecture. The first
20-cycle timing run at tt took 4.4 s per cycle, but with 1 ns steps, which
proved too coarse (section 1.2).

The whole CI run (.ci/run on a fresh clone, eight cores) took 3025 s for the
tests and the sign-off, and ended SIGNOFF OPEN. Its longest parts were the
three wake runs and the ff_hot efficiency run, which stops at its 50-minute
limit.

3 Known misses of the first cut
===============================

The comparator pair misses its intended threshold ranges (comparator
testbench, tt, schematic). The fall range is about -170 to +25 mV against -60
to +20 mV, because the array runs at 80 uA for speed and is not in weak
inversion. With the lead applied the rise threshold reaches only +0.39 to
+0.60 V against +0.3 to +1.1 V, because the gate bias of the thick-oxide
inputs is limited by VDD18. Without the lead it is -0.25 to -0.05 V against
-0.4 to +0.4 V. The fall delay is 1.75 ns at tt against 1 to 1.5 ns.

drive_logic holds 72 transistors against about 60, and the macro about 490
against 450. Gate drive is 0.87 mW at ff_hot (drive_path testbench,
schematic), over the 0.8 mW budget, which is set at 3.3 V.

The bias core is a delta-VBE over R current reference held by a servo
amplifier, not the MOS beta multiplier of the architecture. The stack of two
thick-oxide gate-source voltages and one VBE does not fit in 3.0 V at ss_cold.
Its start-up is shown by the bias testbench (1.84 us at tt, schematic).

The tuning logic is instanced beside maaduct_control inside maaduct rather
than in it, so that the safe-state testbench can hold the codes without a
switch in the product.
