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
     - Efficiency runs 280 cycles and wake 440, both from a typed passive
       steady state with a 1 ns maximum step. CI runs three corners. The
       mismatch and crossing runs are make targets outside CI.
     - timing testbench (make timing), and the CI wall time, both recorded
       in the design notes.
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
     - efficiency testbench, figure junction_off_ns. The runs with the rise
       code forced to each end are open (forced_rise_code).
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
       The crossover is 6 MHz or more with 55 degrees at the lightest load.
     - ldo testbench, rows ldo_phase_margin at both loads and
       vdd18_mismatch. wake testbench, row load_step.
   * - R7
     - A VDD18-good detector at 1.71 V tripped on a load-step dip, which
       either reset the codes or left EN_HV high without an input supply.
     - major
     - RST_N and EN_HV stay released until PD rises and are taken back only
       below a 1.5 V brown-out level held for more than 1 us.
     - wake testbench, row no_reset_in_step. power_control testbench. The
       VDC sag case is open (crossings).
   * - R8
     - Offsets after trim averaged both edges of each comparator output and
       read -0.13 V for a -20 mV threshold.
     - minor
     - Only the deciding edge is read (rise output activating on the falling
       node, fall output deactivating on the rising node).
     - efficiency testbench, figures rise_offset_mv and fall_offset_mv,
       with their known-answer test. The comparator testbench gives the
       static offset with a slow ramp.
