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
     - VG is preset in ARM to a replica of the header (16 units at I_R,
       finding C1), with the clamp on. START releases both.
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

3 Review of the first cut
=========================

The first cut of the whole circuit was reviewed and its ramp run at k = 0 and
k = 15. The table below gives each finding with its fix and the row or run
that covers it. First-cut figures come from an export of the first cut
(commit 54de90c) with the present ramp and stability benches copied in:
``python3 tools/run_bench.py bench/ramp.sp --corner tt --seed 1`` for k = 0,
and ``signoff sim signoff/isaprint.toml stability --corner ff_hot --samples 2``
for k = 15. Present figures are in the README, section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Row or run, first cut against present
   * - C1
     - The preset left every selected unit at the replica's 1 uA, so VVDD
       stepped by 0.2 V within 20 ns of START at k = 15 and part of the
       array decided inside the step.
     - serious
     - The replica is all 16 header units at I_R, the level where the
       units of k = 15 carry I_R together. At k = 0 VG starts about 0.15 V
       above the one-unit level and first falls that far at I_R, a start
       delay of some 25 ns instead of a step.
     - Rows split_slope_fastest and split_slope_slowest (0.67 to 1.5).
       First cut at ff_hot, k = 15: 4.65 to 4.90, missed. Rows
       preset_error_fastest and preset_error_slowest. First cut: -370 mV at
       tt, k = 0, and -222 to -235 mV at ff_hot, k = 15.
   * - C2
     - At ss, -40 C, 1.98 V, k = 0 the one-sided pull-down left VG 0.33 V
       under the replica, and VVDD rose at four times the Miller rate.
     - serious
     - A unity-gain OTA (lvt NMOS pair, on only in PRESET) drives VG to
       REP from either side. REP is held at VSS in OFF and jumps to its
       level when PD falls. The tail is sixteen copies of its bias, twice
       the first OTA's 17 to 45 uA, because on eight VG was still slewing
       100 ns into ARM at ss_cold (design failures list).
     - Rows preset_settled_fastest and preset_settled_slowest (VG moves at
       most 5 mV over the last 30 ns of ARM). bench/unit/ramp_driver_tb.sp
       at ss_cold_1v98, k = 0, seed 1: VG 3.5 mV from its target, split
       slope 0.997.
   * - C3
     - The segment switches were pfet_01v8 at L = 0.15 um, and an unused
       segment leaked about 0.86 uA into VG at ff, 85 C.
     - serious
     - The switch PMOS are pfet_01v8_hvt.
     - Row ramp_time_middle (T_7 / T_15 within 0.45 to 0.55). First cut at
       ff_hot: 0.527 to 0.530.
   * - C4
     - T_k moves with C_U VDD, so the crossings of the ranges put T_15 near
       2.97 us and 5.0 us.
     - serious
     - I_R stays fixed. The slope of VVDD where the cells split,
       I_R / ((k + 1) C_U), is the figure that sets the power-up physics,
       and it does not move with VDD. A ramp current that tracks VDD would
       move that slope instead, and the ramp-time rows at the crossings are
       then listed as misses with this analysis.
     - ``make crossings``; the README gives its table.
   * - C5
     - The VVDD window was held only at k = 15, and EN falling in the middle
       of RAMP was run nowhere.
     - minor
     - Rows at k = 0 through FULLON, and the abort bench, where EN falls
       halfway through RAMP at k = 15 under the RTL sequencer.
     - Rows fullon_above_vss and fullon_below_vdd (first cut at tt, seed 1:
       1786 and 96.0 mV of margin), abort_vvdd_back (at most 100 ns),
       abort_above_vss and abort_below_vdd.
   * - C6
     - CI took 68 minutes, and the powerdown deck was killed for memory.
     - serious
     - The powerdown deck runs on a 10 ns step and EN falls after the
       fourth row (32.2 to 13.5 minutes at ff_hot, 3.4 GB). The precharge
       fault is aimed at the core's own power-down current (bench
       core_leak, under a minute). The energy bench runs its two
       simulations on a 10 ns step. The stability bench runs
       on a 5 ns step (190 to 56 s for one power-up at tt, same figures).
       With the drawn array in, every transient deck uses ngspice's KLU
       solver (one evaluation on the extracted array: 50 minutes on the
       default solver, 17 on KLU), and ``make test`` runs ``signoff run
       -j 7`` for the 20 GB budget. CI's run at 8bd542f still reached
       21.4 GB (README) with nine simulations at once, so the energy bench
       now runs its two simulations one after the other and the loop deck
       holds the extracted array once (1.8 GB instead of 3.45 GB): each run
       of signoff is one ngspice at a time. CI's run at 82affe2 took 55.3
       minutes and peaked at 17.2 GB; the run at c9131fa took 63.2 minutes
       with the same figures, because the sequential energy bench ended last
       (design failures list). The RTL sequencer's clock is now a digital
       source, whose edges no longer set the whole core's time step, and
       CI's run at 992ba76 took 52.9 minutes and peaked at 16.4 GB. With
       the model and agreement benches in, the energy bench's two
       simulations run side by side again and the IRAMP fault holds a tt
       row alone: CI's run at 9df6dc4 took 40.8 minutes and peaked at
       19.1 GB.
     - The README's bench table gives time and peak memory of each bench,
       and the time and memory of CI's run.

The drawn array also moved keep_typical: with pull-downs of 0.84 um the
cells kept their typical value only 76 to 82 % of the time at fs_hot once the
preset was mended, because the pull-down pair's offset, which decides where
the NMOS are fast, was a large part of each cell's offset. The pull-downs are
now 2.1 um (Wp / Wn = 1/5, as the best 6T cell of Design methodology for
reliable 6T and 8T SRAM PUFs, sections 4.3 and 4.4.1), and the pull-ups
decide at every corner (design failures list, attempt 2).

The preset target of the preset_error rows is a reference of 16 header units
diode-connected from VDD, each at I_R / (k + 1). The header units at START
have their drains near VSS, so drain-induced barrier lowering lets them carry
about three times the reference current at tt at the same gate voltage (a DC
sweep of 16 units with the drain at VSS, no mismatch). At k = 15 VVDD still
rises about 18 mV at tt and 45 mV at ff_hot in the first 20 ns, against 9 mV
from the code's slope. The split-slope rows are met with it.

4 Review of the drawn array
===========================

The drawn array was read against its own power-up, with each device's drawn
threshold shift printed after an operating point. The table below gives each
finding with its fix, the run that covers it, and the first figure of the
project's own beside the review's. The commands are those of README section
2, seed 1.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, review against present
   * - D1
     - The static switching point and an ideal linear ramp weigh the
       pull-downs wrongly, so they predict 83.6 % and 91.4 % of the array's
       cells at tt.
     - serious
     - model/sensitivities.py powers one cell with an interior cell's
       extracted loads on the VVDD waveform of the transistor ramp at the
       corner and code, and bisects PL's gate offset (16 halvings over
       +-100 mV) alone and with +20 mV on NL and on AL. The static weights
       come from the left half-cell's switching point at the VVDD where the
       cell parts.
     - ``make sensitivities CORNER=tt`` and ``make sign-agreement``. At tt,
       k = 15: review 99.2 % (one cell on the array's own VVDD), 83.6 %
       (static), 96.9 % (pull-ups alone); present 99.2 %, 80.1 % and
       96.9 %, and 98.4 to 99.2 % with the power-up weights at the five
       corners.
   * - D2
     - Thresholds read from the schematic array, or without signoff's
       ngspice start-up file, describe another array.
     - serious
     - model/devices.py maps every device of the bench's own netlist to its
       cell and role by its gate and channel nets and sets the 408 ring
       devices aside; model/draws.py reads each shift after one operating
       point under the run's header, seed and start-up file.
     - tests/test_devices.py on Magic's netlist (1,536 live devices, six
       roles a cell, Magic's X0 is NR of r03c04). ``make draw-check``: six
       devices' shifts equal to their printed digits in the model's deck,
       the stability deck and the evaluate deck (X1315, PL of r00c00,
       -10.9055 mV in all three).
   * - D3
     - Neighbouring cells couple (12.2 fF between cells), and no statistic
       of the array over dies was printed.
     - minor
     - ``make montecarlo`` prints the inter-die HD over the 120 seed pairs,
       each bit's ones share over the seeds, and the correlation of
       horizontally and vertically adjacent bits beside its 95 % bound.
     - Review: horizontal neighbours equal in 43 to 45 % of pairs (one
       seed). Present, 16 seeds: horizontal correlation -0.031 to -0.015,
       within the bound of 0.032, and vertical +0.020 to +0.037, over the
       bound at ss_cold (+0.036) and sf_cold (+0.037). The vertical
       figures are listed in signoff/pending with their analysis; the
       layout repair is not made.
   * - D4
     - At OFF entry the strong clamp fought the fully-on header: 0.435 nJ of
       the core's 0.538 nJ at tt, 11.0 mA peak.
     - minor
     - The header has a weak clamp (0.64/0.5 um, about 0.14 mA) on CLAMP,
       and the 12 um clamp's gate SG is CLAMP and (PD low, or VG up and
       VVDD low), so in ARM it acts as before and at OFF entry it follows
       once the header is off. SG is also a header output: the row
       decoder's purge waits for it and reaches the rows in four groups
       about 2.8 ns apart, and OFF was held 23 cycles so that the purge
       lasted at least 1 us (8 cycles since finding G1, section 6). The row decoder has that port beside those of
       the architecture's block list.
     - Row off_entry_peak_current (energy bench, tt, at most 2 mA):
       review 11.0 mA; with the two-step clamp alone 7.54 and 7.72 mA,
       the purge's word lines against the held bit lines; present 1.13
       and 1.11 mA, and 0.018 nJ over the 200 ns against 0.435 nJ.
       bench/unit/header_off_tb.sp at tt, the header alone from fully on:
       5.98 mA and 368 pJ before, 0.334 mA and 19.5 pJ now. The evaluate
       bench prints purge_delay_ns, the time from EN falling to the first
       purged word line.
   * - D5
     - A 5 ns step decided about a tenth of the cells at the cold corners.
     - serious
     - The stability deck's power-up at k = 15 runs on a maximum step of
       1 ns over the whole run. The review's 0.5 ns would have served too;
       1 ns is the longest step at which halving changed no cell.
     - ``make step-check``: 1 ns against 0.5 ns changes no cell at the
       five corners. Review, 5 ns against 0.5 ns: 26 cells at ss_cold, 22
       at sf_cold; present, 5 ns against 1 ns at ss_cold: 26 cells. keep_pct
       at ss_cold in ``make montecarlo``: 88.7 to 94.9 % before, 97.7 to
       100 % now. The evaluate deck keeps 10 ns: every read bit equals its
       cell on 10 and 5 ns at the five corners, and its ones fraction
       moves by at most 0.78 points except at sf_cold (1.56 points; 1.17
       on 2 ns against 1 ns), where the runs on 10, 5, 2 and 1 ns differ
       only in the same 9 cells, in no order with the step; that figure is
       listed in signoff/pending. The ramp deck's figures moved by at most
       0.0005 in slope ratio when its 0.5 ns step was halved.

5 The cell model
================

The model of section 9 of the plan was built on the inputs above. The
findings of the plan's reviews that bear on it are given below with what the
model does and the run that shows it. Figures are from ``signoff sim
signoff/isaprint.toml model --corner tt,ss_cold,ff_hot,sf_cold,fs_hot
--samples 2`` and ``signoff sim signoff/isaprint.toml agreement --corner tt
--samples 2`` (seeds 1 and 2), ``make model-sweep`` and ``make noise-check``
(seed 1).

.. list-table::
   :header-rows: 1
   :widths: 6 28 36 30

   * - Id
     - Finding
     - What the model does
     - Run
   * - R6
     - Noise integrated to a fixed upper frequency grows as the ramp slows,
       so the trim would always return k = 0.
     - Each device's gate-referred noise is weighted by the cell's own
       window, a two-sided exponential of its regeneration time tau and a
       high-pass at the time T it has conducted when it parts, both taken
       from one cell on the transistor ramp. White noise then goes as
       1 / tau and flicker noise as ln(T / tau).
     - tau is 7.3 ns at k = 0 and 87 ns at k = 15 (tt), T 0.106 and 1.06 us,
       so T / tau hardly moves and flicker noise adds under 1 % to sigma.
       White noise through the window stays near 1.0 mV at every code,
       because the device's density goes as 1 / I and tau as C / g_m. The
       trim picks k = 1 for seed 1 and k = 15 for seed 2, by one or two
       unstable bits. Over the codes HD moves by 0.08 points at tt (1.65 to
       1.72 %) and by 0.31 to 0.64 points at the other corners, so the
       code has an optimum, but a shallow one.
   * - S1
     - The trim must be once per die at tt, kept at every corner.
     - The model bench simulates the die at tt (both ends, every code) to
       choose the code, and then the die at its own corner at that code.
     - Seed 1 keeps k = 1 and seed 2 k = 15 at the five corners.
   * - C1
     - The slope where the cells split, not the nominal T_k, sets the
       window.
     - tau, T and the split VVDD come from one cell driven by the VVDD
       waveform of the transistor ramp with the array, at the corner and
       code.
     - Split VVDD 0.916 V at k = 0 and 0.654 V at k = 15 (tt, seed 1), and
       0.34 to 1.28 V over the corners and ends. The agreement bench reads
       98.83 and 99.22 % (tt, seeds 1 and 2).
   * - Noise check
     - The model must agree with a seeded transient-noise run of one cell.
     - ``make noise-check``: 300 power-ups a case of one cell with seeded
       straight-line Gaussian noise sized from .noise where the cell parts,
       as a current g_m v_n in each device's channel, 1 and 2 sigma past its
       flip point, at k = 0 and k = 15.
     - The cell lands the other way in 0.140 and 0.030 (k = 0) and 0.157
       and 0.010 (k = 15) of the runs where the model gives 0.159 and
       0.023, each within its 95 % interval, and the share does not move
       with the noise's sample time. The check tests the model near the
       parting point and not the noise that the devices add before it,
       which the model leaves out. The same runs with the noise in
       series with the gates miss (0.24 to 0.47), because a gate source
       also drives its changes through the gate capacitance; that variant
       is in the design failures list.

6 Review of the modes and of the built design
=============================================

The plan's voted evaluation was reviewed before it was built, and the built
design was read again after the specification was signed off. The table
below gives the findings that the sequencer and its benches answer, each
with its fix and the row or run that covers it. Figures without a run named
come from the README's CI run; the rest name their command.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Row or run
   * - G1
     - The sequencer left OFF only 23 cycles after OFF entry, so an EN
       raised with the reset's release read out in 8.115 us at k = 15, and
       one raised 100 ns after EN fell in 8.050 us, against 8 us. The
       evaluate deck raised EN as the purge ended and missed it.
     - serious
     - The purge lasts 8 cycles (9 between votes), which its row shows to
       be enough: the strong clamp is on 64 to 120 ns after OFF entry and
       the last word lines 70 to 138 ns. The evaluate deck raises EN with
       the reset's release. TRIM and VOTES are taken on the first exit from
       OFF after EN rises.
     - readout_time (evaluate, EN with the reset's release): 7.375 us at
       every corner. The logic bench holds 148 cycles from a wake-up, 142 after EN low for 100 ns
       from DONE and 146 after an abort, against 150. purge_residual.
   * - F1
     - With EN high after DONE the core stayed powered (0.78 uA at tt,
       1.84 uA at ff_hot) and the gate-level sequencer ran on its clock
       (about 26 uA), and the array sat in its power-up state at full VDD.
     - serious
     - DONE takes the core back to OFF (PD, CLAMP, PURGE and BLHOLD high on
       the edge that takes the last row) while DONE and the outputs hold,
       and the main register group's clock gate closes once DONE is out
       and the purge has counted its 8 cycles.
     - idle_current_after_done (powerdown, ff_hot, gate-level sequencer):
       754 nA, 17 nA of it in the core; the logic bench checks every control
       after DONE.
   * - E1
     - 69 vote flops on the free-running clock would about double the
       sequencer's energy, which is almost all clock.
     - serious
     - Four clock gates (sky130_fd_sc_hd__dlclkp): the main group, stopped
       after DONE; the trim register, clocked on the first exit from OFF
       only; the vote counters, on the read edges of a voted run; DOUT,
       DMASK and ROW, when a row's result is taken.
     - energy (0.359 nJ, 0.518 nJ with the gates taken out) and
       voted_fingerprint_energy (21.9 nJ); the README gives the
       sequencer's flops, area and energy before and after.
   * - E3
     - A trim register loaded on every exit from OFF takes a moved TRIM in
       the middle of a row's votes, and a VOTES register the same way
       judges counts made under N = 7 against N = 3.
     - serious
     - TRIM and VOTES load once, on the first exit from OFF after EN rises
       (a flag that EN low and RST_N clear). EN low resets the row, the
       vote count and the counters.
     - logic_bench: TRIM and VOTES moved during a voted run, the directed
       case and the random runs; the planted fault of a majority at N / 2.
   * - E4
     - Three power-ups in one whole-circuit run have different time-step
       histories, so DMASK can read non-zero with no remanence, and a DMASK
       stuck at zero passes a row that compares it with zero.
     - serious
     - voted_row compares DOUT and DMASK with the majority and the
       disagreement of the power-ups' own cell states. purge_residual
       measures the nodes after the shortest OFF with the array preloaded
       with the complement of its power-up. The step check runs at k = 0.
     - voted_row (16 bits in both seeds), purge_residual (at most
       0.0104 mV); ``python3 tools/step_check.py --code 0``
       (README, step check): at k = 0 the power-up settles at 0.25 ns, where
       0.125 ns changes no cell at any corner.
   * - E6
     - The OFF between votes is one cycle longer than the purge count,
       because the counter clears on the edge that enters OFF.
     - minor
     - The cycle tables count it: 9 cycles of OFF between votes, a power-up
       of 27 cycles at k = 0 and 102 at k = 15.
     - The logic bench's voted timeline; datasheet, section 4.
   * - G2
     - vvdd_below_vdd's worst margin put VVDD 17.5 mV above a 1.98 V supply
       for a few nanoseconds at OFF entry.
     - minor
     - No change: a transient of nanoseconds within 20 mV of the supply's
       upper end, inside the devices' rating at the supply's own range.
     - vvdd_below_vdd, which now also covers the OFF entry at DONE.

Finding E2 (CI time and memory) is answered by the runs' layout: voted_row
at tt, purge_residual on one seed a corner, the gate-level runs taking turns
(bench/gate_level.py), the energy benches' sequencer at k = 0 with the RAMP
cycles of k = 15 added, and the dies across temperature simulated inside
the model bench's run, one after another. The tt die that the stability
and model benches simulate at every corner, and the power-up of the
agreement bench, are taken from the run that simulated the same deck first
(model/reuse.py), and the voted-energy row comes first among the project's
rows. CI's runs on clean clones of commits 2b51c8b, cf6cfc3 and 2f0fc54,
with the modes' rows, took 47.9, 47.7 and 46.9 minutes and peaked at 19.29,
19.59 and 18.71 GB (README); the runs on 611fc8f and
2ad36f3, before them, took 52.6 and 55.4 minutes and peaked at 19.57 and
18.22 GB. The plan estimated 56 to 64 minutes with every addition of its
section 13.5, the header's configuration among them. E5 and G3 belong to the
header's layout and its preset loop, which are not built yet and are listed
in signoff/pending.
