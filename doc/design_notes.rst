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
logic. The long testbenches now set xtrtol to 7 and use the KLU solver, which
brought the same run to 4.4 s per cycle. This is still over the 2.5 s budget
of the architecture.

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
