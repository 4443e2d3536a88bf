.. ---------------------------------------------------------------------------
.. design_review.rst    Faults found in the plan and their cover
.. ---------------------------------------------------------------------------

==========================
Maaduct plan review record
==========================

1 Result
========

The plan was reviewed before any design work by reviewers who had no part in
it and were given only the requirements and the plan. Each fault below was
shown with a failing case worked by hand, and the architecture was changed
before the first circuit was drawn. No requirement was eased. The last column
names the testbench, row or run of this project that covers the fix, as it
exists now. Where that part is not built yet, the item is open in
signoff/pending.

The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt and 3.3 V the on switch holds its node above the safe fall
       threshold of -60 mV, so the first pulse never ends. Reverse current
       then drains the reservoir and the carrier clock stops.
     - critical
     - drive_logic clears the gate when the fall output is inactive at the
       end of blanking, and after a maximum on-time under half a period. A
       side re-arms only in the phase in which its own node is high.
     - safe_state testbench, rows safe_state_pulses and
       safe_state_reverse_charge at tt, ss_cold and ff_hot.
   * - R2
     - About 5 s of one core per carrier cycle made the long runs about
       445 CPU-minutes, which does not fit a CI run.
     - critical
     - The efficiency run stops 64 cycles after acquisition ends (150 to
       220 cycles in all) and wake runs 327 cycles with its load pulse in
       tracking, both from a typed passive steady state with a 0.4 ns step
       ceiling, because 1 ns steps lost gate pulses. CI runs three corners. The mismatch and crossing runs are make
       targets outside CI.
     - timing testbench (make timing), which times active cycles after the
       release, and the CI wall time, both recorded in the design notes. The
       2.5 s per cycle of the plan is open (sim_time_budget).
   * - R3
     - The tank slews the node through VSS at 0.3 to 0.5 V/ns, so a rise
       threshold range that ended at +0.4 V could not fire early enough and
       acquisition stalled.
     - major
     - The rise reference device sits on a 0.7 V lead while armed, with the
       8-unit trim around it (+0.3 to +1.1 V). A code held at its end of range
       counts as settled, and decisions use only flags produced after the
       last code change.
     - efficiency testbench, figures rise_code1, rise_code2 and
       junction_on_ns. The comparator testbench gives the threshold against
       code.
   * - R4
     - The turn-off flag boundary moved with the rise threshold, up to 5 ns
       late (8% reverse charge) at the earliest rise code.
     - major
     - The lead is removed from turn-on until the turn-off sample, so only
       the trim of the rise threshold remains. The sample delay is sized to
       keep the boundary from 4 ns early to 1 ns late.
     - efficiency testbench, figure junction_off_ns. The sample delay is
       now about 15 ns (design notes 1.25). The runs with the rise code
       forced to each end were made at tt only (design notes, section 8,
       forced_rise_code).
   * - R5
     - The first widening came after every measured window, so no window
       showed the reverse charge of a widened code.
     - major
     - The first widening comes when acquisition ends and then every 512
       cycles, one code at a time, and the efficiency window covers it.
     - efficiency testbench, figures first_widen_cycle and widen_in_window.
   * - R6
     - At light load the LDO pass device had too little current for a
       5 MHz crossover, and a bleed to fix it broke the overhead limit.
     - major
     - The comparator bias sets the minimum pass current without a bleed.
       The plan asks for a 6 MHz crossover with 55 degrees at the lightest
       load. The first circuit reached 3.0 MHz with 57 degrees at tt, and
       the locked rows, not the 6 MHz, are what is held.
     - ldo testbench, rows ldo_phase_margin at both loads and
       vdd18_mismatch. wake testbench, row load_step.
   * - R7
     - A VDD18-good detector at 1.71 V tripped on a load-step dip, which
       either reset the codes or left EN_HV high without an input supply.
     - major
     - RST_N and EN_HV stay released until PD rises and are taken back only
       below a 1.5 V brown-out level held for more than 1 us.
     - wake testbench, row no_reset_in_step. power_control testbench, which
       dips VDD18 to 1.65 V for 2 us and to 1.3 V for 0.5 us and 3 us. The
       VDC sag of the whole macro (vdc_sag testbench, run once at tt outside
       CI) took RST_N and EN_HV back once and released them once.
   * - R8
     - Offsets after trim averaged both edges of each comparator output and
       read -0.13 V for a -20 mV threshold.
     - minor
     - Only the deciding edge is read (rise output activating on the falling
       node, fall output deactivating on the rising node).
     - efficiency testbench, figures rise_offset_mv and fall_offset_mv,
       with their known-answer test. The comparator testbench gives the
       static offset with a slow ramp.

2 Second round, after the first circuit
=======================================

The first circuit was then run and read against the plan, and the plan was
changed where it failed. The faults are listed in the table below with the
fix that the circuit now has and the testbench or row that covers it. Where
the fix is not complete, the item is open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With a switch node on its drain junction, 1.8 V devices of the
       comparator pair and the clock squarer saw 2.3 to 2.5 V.
     - critical
     - Folded comparator arrays fed from VDC with thick-oxide code
       switches and summing devices. Every clock squarer device on the
       clamped inputs is thick-oxide.
     - comparator and clock testbenches with the node at -0.75 V through
       5 ohm, rows comparator_thin_oxide and clock_thin_oxide.
   * - S2
     - VDD18 went to -0.2 to -0.4 V before the LDO started.
     - major
     - Arrays cut until the release. The first power-up testbench showed
       the cause that remained to be the testbench load, an ideal current
       source on the unpowered rail, now a resistor.
     - rows wake_vdd18_min and powerup_vdd18_min.
   * - S3
     - Fall trim steps of 4 to 5.7 mV where the codes settle.
     - major
     - Units, reference and base proportioned for the settling band. The
       kept array is graded, and its step at ff_hot is 3.34 mV. An array of
       equal units met the rows but broke the overhead limit.
     - comparator testbench with 10 mismatch samples, rows
       fall_step_at_settling (open), fall_range_below and fall_range_above.
   * - S4
     - Rise threshold capped near +0.6 V.
     - major
     - VDC-fed rise references and a folded rise array with thick PMOS
       code switches.
     - comparator testbench, figure rise_lead_max_mv. The runs with the
       rise code forced to each end were made at tt only
       (forced_rise_code). The
       turn-off sampler at the high rise codes was mended (design notes
       1.25).
   * - S5
     - The bias core was not a beta multiplier.
     - major
     - Delta-VBE beta multiplier with start-up and enable.
     - bias testbench, rows bias_startup and bias_start_on_ramp.
   * - S6
     - LDO margin fell to 39.6 degrees at 2.4 mA, and the amplifier tail
       had 0.18 V at ss_cold.
     - major
     - Native input pair, smaller pass device, new compensation.
     - ldo testbench, rows ldo_phase_margin, ldo_margin_heavy and
       ldo_tail_headroom.
   * - S7
     - A first power-up with PD low released EN_HV at VDC of 0.95 V and
       latched VDC at 1.05 V.
     - critical
     - Ordered power-up behind a VDC guard, a bias detector and a
       reference settling timer.
     - power_control testbench (rows order_release, order_early_release),
       powerup testbench from nothing with PD low and high (rows
       powerup_*).
   * - S8
     - The efficiency run stalled at ff_hot.
     - critical
     - The transmitter freeze is a current-type source into a resistor.
     - efficiency testbench at ff_hot in CI.
   * - S9
     - Simulation cost three times the budget, and the timing testbench
       timed quiet cycles.
     - major
     - The timing testbench times cycles 33 to 53 after PD falls.
     - make timing, recorded in the design notes. The 2.5 s per cycle is
       open (sim_time_budget).
   * - S10
     - Tests that a wrong design passed.
     - major
     - Logic checks after release and after a reset in each phase, rows on
       the widening, tests that kill each listed measurement mutation, load
       power from the load current and efficiencies above 100% refused.
     - logic testbench rows logic_safe_state, logic_widening and
       logic_majority with a planted fault, pytest.
   * - P1
     - An NMOS cascode would not bound the summing node.
     - critical
     - Folded arrays with PMOS cascodes, so the junction current comes from
       VDC.
     - as S1, and figure vdd18_peak_ma of the comparator testbench.
   * - P2
     - A VDC-fed reference alone buys no rise range.
     - major
     - Folded rise array and thick PMOS code switches.
     - as S4.
   * - P3
     - The VDC-fed reference puts VDC on the lead switches.
     - major
     - The lead switches are thick PMOS, and the reference branch is held
       at VSS while EN_HV is low.
     - comparator testbench with EN_HV low and VDD18 at 0 V.
   * - P4
     - Releasing the discharge while the LDO starts pulls VDC down.
     - major
     - Break before make between the discharge switch and the pass device.
     - power_control testbench, rows order_discharge_gap and
       order_vdc_drop.
   * - P5
     - Comparator inputs carry junction current next to sensitive nodes.
     - major
     - The comparator inputs are their own pins (SENSE1, SENSE2) of the
       control level, so a testbench reads their current. The guard ring and
       line widths belong to the layout.
     - wake testbench, figure sense_passive_ma. The drawn pair has its own
       Kelvin lines and guard ring (signoff/comparator_pair.toml). The
       whole macro does not simulate the drawn pair, which fails there
       (comparator_pair_in_macro).

3 Third round, tuning acquisition
=================================

The joint acquisition steps of section 1.20 of the design notes change the
tuning algorithm of the plan, so the change was given the same independent
review, run apart from its design. The review worked the logic with its
testbench, mutants of the logic and a cycle-level model of the switch node
written for the review (not a circuit result). The findings are listed in
the table below. The joint steps were later withdrawn, because the CI
rehearsal of commit 3984a3f gave 16.9% reverse charge at ff_hot with them
(design notes, section 1.20), so the fixes below are kept as a record and
are not in the logic.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With both codes stepping, the turn-on flag is read at every step
       until the fall code is done. One stray late reading after the rise
       code had settled moved it a step further, and in the review's
       model that left 4.8% reverse charge in the window that follows
       acquisition. Under flag scatter 15 of 300 model runs ended above 3%.
     - major
     - The rise code settles at its first quiet turn-on flag and takes no
       further acquisition step. With that fix the model gave 0 of 300
       runs above 3% with the same scatter.
     - none, withdrawn with the joint steps.
   * - T2
     - The first logic check of the change missed the rise code stepping
       alone in the joint phase, both ends of range and the length of
       acquisition, so mutants that hang at the safe codes passed.
     - major
     - Checks of the rise code alone, late held to rise code 8, early held
       to fall code 24, and 50 runs of random flags that must reach
       tracking within 128 cycles with every code in range.
     - none, withdrawn with the joint steps.
   * - T3
     - The plan's sequence and wake table still describe a fall search
       followed by rise steps alone, and leave out the three cycles of the
       reset synchronizer. The worst case is 128 cycles of acquisition, so
       acquisition ends by cycle 181 after PD falls and the first widening
       is corrected by cycle 216.
     - minor
     - The design notes record the joint steps and their withdrawal. The
       worst case fitted the 300-cycle wake row with 84 cycles to spare.
     - wake testbench, rows wake_vdd18 and wake_reverse_charge, on the
       acquisition that is kept.

4 Fourth round, second fall search
==================================

The second fall search of section 1.25 of the design notes changes the
tuning algorithm of the plan again, so it was reviewed apart from its
design. The review worked the logic in Icarus with checks and nine mutants
written for it, and a cycle-level model of flag scatter (not a circuit
result). It ran no circuit simulation. The findings and their state are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The second search steps every 4 cycles, so a turn-off flag biased
       toward early would run the fall code to its end in about 92 cycles.
     - major
     - The turn-off sample delay is lengthened to about 15 ns, past the
       rise comparator's release after a late turn-off.
     - efficiency testbench on the schematic at tt, ss_cold and ff_hot
       (turn-off at the current zero, fall codes 7 to 13). The
       forced-codes testbench ran at tt only (design notes, section 8),
       and ss_cold and ff_hot stay open (forced_rise_code).
   * - R2
     - The change had been run only on the schematic pair.
     - major
     - The drawn pair fails in the whole macro at tt, ss_cold and
       ff_hot (design notes, section 4), so the macro keeps the schematic
       pair.
     - comparator_pair_in_macro in signoff/pending.
   * - R3
     - The reset test held none of the new state. Eight of nine mutants
       of it passed.
     - major
     - The review's checks C1 to C8 became the project's acquisition
       test: both codes to their ends, the worst path, the stop at a
       target, a stale low flag, the first majority move 35 cycles after
       tracking, 60 fixed-seed runs of random flags, a reset in the new
       state, and the length from the reset pin.
     - tests/logic/tuning_acquisition_tb.sv, row logic_acquisition, and
       the planted fault resumed_search_without_end.
   * - R4
     - The plan's sequence and wake table describe one fall search.
     - minor
     - The worst case from the reset release is 135 cycles (3 of reset
       synchronizer and 33 decisions of 4 cycles). With RST_N released by
       cycle 50 acquisition ends by cycle 185 after PD falls, and the first
       widening is corrected by cycle 221, 79 cycles ahead of the 300-cycle
       wake row.
     - wake testbench, rows wake_vdd18 and wake_reverse_charge.
   * - R5
     - The second search decides on one flag, so a single early flag can
       end it past the optimum.
     - minor
     - Not fixed.
     - resume_stop_point in signoff/pending.
   * - R6
     - The efficiency testbench stopped at 250 cycles, short of the worst
       case of 260.
     - minor
     - Its stop time is 280 cycles, and its stop condition still ends
       typical runs earlier.
     - efficiency testbench.
   * - R7
     - The efficiency window starts when the first side tracks, so it can
       hold the other side's second search.
     - minor
     - Not changed. The mismatch runs recorded the skew with the earlier
       logic.
     - function_mismatch in signoff/pending.
   * - R8
     - The design notes, README and pending list described the earlier
       logic.
     - minor
     - Updated with this change.
     - none beyond the documents.
   * - R9
     - When acquisition ends at fall code 24, the first widening moves no
       code but still pulses the widening status, so the widening rows
       pass.
     - minor
     - Not fixed.
     - blocked_widening in signoff/pending.

