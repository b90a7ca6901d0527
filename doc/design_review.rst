=====================================
isaprint design review of the plan
=====================================

1 Findings
==========

The plan was reviewed before any circuit design, against the isaprint
specification and its locked limits. The table below gives each finding, its
severity, the fix now in the design and the test or run that covers it. A
finding whose part is not built yet names the pending item that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The locked row keep_typical reads ``stability.keep_pct`` while the
       plan named the bench corner_keep, so the row found no bench.
     - serious
     - The bench is named ``stability``.
     - Row keep_typical, bench ``stability`` (bench/stability.py).
   * - R2
     - With an hvt header the plateau VSG (0.81 to 0.93 V at ss, -40 C) took
       0.5 to 0.6 T_15 to reach, so VVDD passed 0.7 VDD too late.
     - serious
     - VG is preset in ARM to a replica of one header unit, with the clamp
       on. START releases both.
     - Rows ramp_time_slowest, ramp_time_fastest and the project's row
       vvdd_at_fullon (evaluate, ramp).
   * - R3
     - Releasing the clamp before START let VG's drop couple VVDD down to
       -0.67 V through the Miller capacitors.
     - serious
     - The clamp is released on the START edge by its own CLAMP input.
     - The project's rows vvdd_above_vss and vvdd_held_in_arm (evaluate), and
       vvdd_low_margin_mv printed by the ramp bench.
   * - R4
     - EN reached the state machine only through the synchroniser, so with
       CLK stopped PD never rose and the array leaked 6.1 uA.
     - serious
     - EN low resets the state machine and every control flop at once.
     - Row powerdown_current: the powerdown bench stops CLK on the edge where
       EN falls and uses the mapped sequencer at transistor level.
   * - R5
     - A dead ramp passed every locked row.
     - serious
     - Two ramp-time rows at every corner, and VVDD at FULLON held to 70 %.
     - Rows ramp_time_slowest, ramp_time_fastest, vvdd_at_fullon, and the
       planted fault tests/faults/iramp_open.patch on ramp_time_fastest.
   * - R6
     - The model's noise grew with the ramp time at every code, so the trim
       always chose k = 0.
     - serious
     - Noise weighted by the ramp's own window, with flicker noise.
     - Not built yet: pending item isaprint:spec:hd_after_trim.
   * - R7
     - CI could not finish in time with the energy deck holding the
       gate-level sequencer.
     - serious
     - The energy bench runs two simulations and sums their charge.
       Minutes follow measured times.
     - bench/energy.py; the measured times are in the README.
   * - R8
     - A stacked-diode cascode put IREF at 1.3 to 1.54 V at ss_cold and
       starved IRAMP.
     - serious
     - Low-voltage cascode, IREF at one VGS.
     - bench/unit/ramp_bias_tb.sp at tt and ss_cold: IREF 0.685 V and IRAMP
       at 0.3 V within 0.2 % of its value at 1.2 V.
   * - R9
     - Gates returning to VDD on OFF entry kicked VVDD up to about 2.5 V.
     - serious
     - Clamp on at OFF entry, current-limited gate pull-ups.
     - The project's row vvdd_below_vdd (evaluate runs through EN falling).
   * - R10
     - The ramp bias had one ARM cycle to wake.
     - minor
     - Reference diode on in OFF, four ARM cycles.
     - bench/unit/ramp_bias_tb.sp: 148 ns to 2 % at tt, 160 ns at ss_cold.
   * - R11
     - TRIM reached the header from the pins while the wait used the code
       sampled at SYNC.
     - minor
     - TRIM is registered as the evaluation leaves OFF and drives T[3:0].
     - The evaluate bench drops TRIM from 15 to 0 during the ramp, and row
       ramp_time_slowest must still see the k = 15 ramp.
   * - R12
     - The energy table counted the Miller capacitors once and left out the
       sequencer.
     - minor
     - Table corrected to about 0.7 nJ.
     - Row energy (bench/energy.py).
   * - R13
     - The kit's Liberty gives 1.2 uA of sequencer leakage where the
       transistor models give about 30 nA.
     - minor
     - The figure comes from the transistor models, as the row says.
     - Row powerdown_current; the README names both sources.
   * - R14
     - The MIM corner moves a 137 fF unit by +14.1 % and -13.0 %.
     - minor
     - Ramp-time section corrected.
     - Rows ramp_time_slowest and ramp_time_fastest at ss_cold and ff_hot.

2 Second review
===============

A second review read the plan against the specification. Its two cases are
below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Test, run or state
   * - S1
     - The trim search ran at each corner with that corner's sensitivities,
       so the HD row could pass with codes that no single die has.
     - The production trim chooses one code per seed at tt, and that code
       is used for hd_pct at all five corners.
     - Not built yet: the rule is written into pending item
       isaprint:spec:hd_after_trim for the model bench.
   * - S2
     - The header had no input that kept the clamp on during ARM, so the
       clamp followed PD and released as ARM began, and the preset then
       coupled VVDD below VSS.
     - The header has a CLAMP input, driven by the sequencer: high in OFF,
       SYNC and ARM, low from START, and forced high at once by EN low.
     - The project's rows vvdd_held_in_arm and vvdd_above_vss (evaluate).
