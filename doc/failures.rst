=========================
isaprint design failures
=========================

1 Failures and fixes
====================

Each failure met while the macro was built is listed below with its cause
and its fix. The entries before the one on the IRAMP catch device come from
earlier hand runs, whose commands and seeds were not recorded with them
except where an entry names them. The later entries name theirs.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Failure
     - Cause
     - Fix
   * - The first d_cosim run of the sequencer never got past the operating
       point.
     - Icarus under d_cosim hangs on a port wider than 32 bits, and the
       output vector had 40.
     - The d_cosim wrapper splits the outputs into a control port (18 bits)
       and a pin port (22 bits). d_cosim joins ports in order, each most
       significant bit first, which a two-port probe confirmed.
   * - The first whole-circuit run left VVDD at 37 mV and never raised DONE.
     - The hand runner replaced $ROOT in the top deck only, so the
       sequencer's .vvp path in an included file was never found and the
       sequencer had no ports.
     - tools/run_bench.py reads the project's includes in with $ROOT set, as
       sign-off does.
   * - Trim sources failed with "Cannot compute substitute".
     - ngspice expressions have no mod().
     - The bits of the code use floor arithmetic.
   * - VVDD reached -104 mV at the start of ARM in the whole circuit (k = 15,
       tt, seed 1), against VSS - 0.1 V.
     - The clamp (0.45 mA) was too slow for the edges at the start of ARM.
       Alone, the preset pulled VVDD to -48 mV, and the falling word lines
       added 13 mV in a power-up probe of the array and ramp blocks.
     - The clamp is 6 um at minimum length (about 3 mA). The same probe
       then gave -23 mV.
   * - The cell states at the start of the read were not measured.
     - The probes named v(xcore.preb), but PREB is a port of the core and
       its node is preb at the top level.
     - tools/make_probes.py measures at v(preb).
   * - The sense amplifier with a 2/0.15 tail gave wrong decisions below
       38 mV in repeated decisions.
     - Not pinned down; single decisions from a fresh start were right.
     - A weak 0.42/1 tail (about 50 uA).
   * - The sense amplifier's NAND latch held D at 0 through a +/-40 mV scan.
     - The latch loaded the StrongARM outputs unequally, by the stored bit.
     - A skewed inverter buffers each StrongARM output before a NOR latch.
   * - The ramp bias took 205 to 228 ns to wake, against 200 ns.
     - Large mirror devices kicked charge into the slow IREF node when PD
       fell.
     - Smaller output and copy devices: 148 ns at tt, 160 ns at ss_cold.
   * - The preset could not bring the header gates to the replica level in
       ARM.
     - 1 uA alone needs about 2 us for 2.2 pF of gates.
     - A follower, limited to 50 uA, pulls VG down until it sinks a 1 uA
       copy of the replica current.
   * - IRAMP fell below 0.3 V for 97 ns at the end of the k = 0 ramp.
     - VG reached VSS and pulled the mirror output with it.
     - The replica chain stays on IRAMP during START and catches it near
       0.4 V.
   * - Unused header gates falling at FULLON coupled VVDD down to 0.16 V at
       k = 0, and a limiter on the switch's far side kicked VVDD 0.13 V above
       VDD.
     - A fast gate fall through the Miller capacitors before the segments
       conduct, and channel charge of the limiter.
     - An 8 um long limiter sets about 6 uA per unit, with the switch on the
       gate side.
   * - The ramp loop bench without mismatch read a loop gain of about 2 at
       k = 15.
     - Without mismatch the operating point leaves the array's cells at
       their metastable point, where they load VVDD resistively.
     - Stated in the bench. The loop gain is lower than with resolved cells,
       and the margin is read at every unity crossing.
   * - With the catch of the entry above, ramp_time_fastest read 0.353 to
       0.368 us at ff_hot and 0.320 to 0.387 us at fs_hot, against at most
       0.3 us.
     - The catch device took part of I_R away from VG during START at the
       hot corners, so VG fell more slowly.
     - The catch device is removed: IRAMP now leaves its compliance only
       once VG has reached VSS, after VVDD is up. The same command
       (signoff sim signoff/isaprint.toml ramp --corner
       tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 2, seed 1) then gave
       0.245 to 0.298 us, worst at fs_hot.
   * - The power-down bench read 11.4 uA at tt (python3 tools/run_bench.py
       bench/powerdown.sp --corner tt --seed 1), and the sequencer alone
       through the same steps 11.2 uA (a deck of bench/sequencer_alone.inc
       with the power-down timing, by the same runner at tt, seed 1; not
       committed).
     - The host clock kept running after EN fell. The clock source gave
       its pulse count as the ninth PULSE value, where ngspice reads the
       eighth, so the count of 0 meant no end. A DC solution of the
       sequencer's cells with EN low gave 2.8 nA at tt (same runner, seed
       1; the deck is not committed).
     - The count is the eighth value. In a 1 us deck of one source, a
       count of 4 in the eighth place stopped the pulses; after a 0 there,
       they ran on.
   * - vvdd_above_vss read -25.6 and -16.3 mV at ss_cold (signoff sim
       signoff/isaprint.toml evaluate --corner ss_cold --samples 2, seed 1):
       VVDD reached -122 mV about 57 ns after START at k = 15.
     - The replica chain stacked the replica unit (0.98 V at 1 uA,
       ss_cold), a PMOS level shift (0.86 V) and IRAMP into 1.62 V. IRAMP
       sat at 4 mV in PRESET, so the replica was starved and VG was preset
       0.24 V above the replica level, and at START IRAMP took its charge
       from the gates while the clamp had let VVDD go.
     - The level shift is gone. IRAMP sinks straight from the replica in
       PRESET (0.64 V at ss_cold), and a comparator of VG against the
       replica, with a copy of the replica current as its tail, drives the
       pull-down. In a copy of bench/ramp.sp set to k = 15, run by
       python3 tools/run_bench.py at ss_cold, seed 1 (not committed), the
       lowest VVDD went from -122 to -4 mV. The evaluate command above then
       gave +75.4 and +75.6 mV.
   * - The core's own power-down bench read 81.7 uA at ff_hot (python3
       tools/run_bench.py bench/core_leak.sp --corner ff_hot --seed 1).
     - With no bit ever latched, the operating point left two sense
       amplifiers' output latches balanced at their trip point, drawing
       about 20 uA each, and a noiseless transient never moves them.
     - The bench starts every D at 0 by .ic, as a latch holds a bit after
       any read: 11.1 nA with the same command.
   * - On the extracted array VVDD reached -109 mV at the start of ARM
       (signoff sim signoff/isaprint.toml evaluate --corner tt --samples 2,
       with the array's layout key; vvdd_above_vss -8.75 and -8.13 mV),
       against -32 mV on the schematic (python3 tools/run_bench.py
       bench/evaluate.sp --corner tt --seed 1).
     - The drawn word lines couple 120 fF into VVDD, and all 16 fall as
       PURGE ends while the 3 mA clamp holds VVDD.
     - The clamp is 12 um (about 6 mA). It has not been run again on the
       extracted array, because the macro's benches still simulate the
       schematic array (pending item layout_in_macro).
   * - The evaluate bench took 36 minutes on the extracted array against
       17 on the schematic (tt, seed 1, one run each, with and without the
       408 shorted dummy devices alike).
     - The extraction's coupling capacitors (4,334 then, 3,854 with the
       2.1 um pull-downs) tie the word lines, bit lines and cell nodes of
       the whole array into one coupled net, which ngspice's default sparse
       solver factors slowly. With the 2.1 um pull-downs one run
       (python3 tools/run_bench.py bench/evaluate.sp --corner tt --seed 1)
       took 50 minutes on Magic's netlist against 17 on the schematic, and
       two runs at ss_cold passed the bench's 40-minute time-out (signoff
       sim signoff/isaprint.toml evaluate --corner ss_cold --samples 2).
     - Every transient deck sets ``.option klu``. The tt command above on
       Magic's netlist then took 16.9 minutes, against 20.8 for the
       schematic on the default solver beside it (eight runs at once), and
       one stability power-up at tt gave all 1,032 of its measures within
       2 parts per million of the default solver's, in 41.8 s against
       53.2 s. A netlist with the couplings returned to
       ground took 26 minutes on the default solver and 14 on KLU, and was
       not kept: it leaves out what the couplings do.
   * - With the mended preset, keep_typical read 75.0 to 79.7 % at fs_hot,
       and the ramp driver's 16-unit preset left VG still moving 19.9 mV
       over the last 30 ns of ARM at sf_cold, k = 15; ramp_time_fastest read
       0.305 us at fs_hot (signoff sim signoff/isaprint.toml ramp stability
       abort --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 2).
     - The first cut's VVDD step decided the cells at a VVDD where the
       corners agreed. On the code's own ramp the first cell parts at 70 mV
       at fs_hot and 265 mV at tt, so different devices decide. The segment
       NMOS conduct poorly with VG near 0.8 V at 1.62 V and -40 C, so the
       segment gates lag VG. The Miller units set T_0 near the top of its
       range.
     - Attempt 1: lvt segment NMOS and Miller units of 7.7 um (124 fF). The
       same command at tt, ss_cold, sf_cold and fs_hot then gave
       ramp_time_fastest 0.290 us at worst (met) and preset drift 5.7 mV at
       worst (ss_cold, against 5 mV). keep_typical at fs_hot read 76.2 to
       81.6 %, still missed. Both misses are pending items.
   * - keep_typical at fs_hot, attempt 2 and its variants. Each variant
       ran in a copy of the tree with ``signoff sim signoff/isaprint.toml
       stability --corner fs_hot --samples 2`` (schematic array, seeds 1
       and 2): access devices at L = 0.3 um, 76.2 to 80.9 %; pull-downs at
       w = 1.26 um, 85.9 to 86.7 %; pull-downs at w = 2.1 um, 95.7 %.
     - The power-up state follows a weighted sum of the pull-up pair's and
       the pull-down pair's threshold offsets, and the weights move with the
       corner: at fs_hot the fast NMOS decide the cells near 70 mV of VVDD.
       With pull-downs of 0.84 x 0.15 um the NMOS pair spread 9.5 mV (sigma,
       from the kit's mismatch coefficients) against 23 mV for the minimum
       pull-ups, enough for a quarter of the cells to change sides.
     - Pull-downs of 2.1 um (Wp / Wn = 1/5, the best 6T sizing of Design
       methodology for reliable 6T and 8T SRAM PUFs, sections 4.3 and
       4.4.1) spread 6 mV, so the pull-ups decide everywhere. The cell and
       its layout are 2.52 um wider. The same command at ss_cold, sf_cold
       and ff_hot gave 94.5 to 96.9, 95.3 to 98.0 and 97.7 to 98.0 %; on
       the extracted array (the layout key in the macro's configuration)
       91.4 to 97.3 % at the four corners. Met.
   * - preset_settled_slowest at ss_cold, attempt 2. A ramp bias with a
       PMOS mirror of 1 um x 0.5 um in place of 4 um x 1 um gave 2.7 to
       12.9 mV (``signoff sim signoff/isaprint.toml stability --corner
       ss_cold --samples 2``, 2.1 um pull-downs).
     - The bias was not the limit. A 1 ns waveform of the seed 1 corner
       deck (copied from the run folder, not committed) showed VG slewing
       down from VDD on the OTA's tail for the first 100 ns of ARM, then
       losing the tail's headroom when IRAMP woke and pulled REP down by
       0.1 V, and still 10 mV from REP 30 ns before START.
     - The tail copies its bias sixteen times instead of eight, at the
       same current density: 0.34 to 0.49 mV with the same command. Doubling
       the bias diode instead (same tail current, half the density) gave 9.5
       to 16.4 mV. The later runs of the stability bench named in this list
       and the next entry met it at every corner (0.27 to 0.97 mV); CI's
       run is in the README.
   * - ramp_time_fastest read 0.2990 us at fs_hot on the extracted array
       with the 2.1 um pull-downs (``signoff sim signoff/isaprint.toml ramp
       stability --corner ff_hot,fs_hot --samples 2``), against 0.3.
     - At k = 0 the always-on unit alone carries the array's charging
       current, so VG drifts further during the ramp than at k = 15, and
       the wider pull-downs add to the charge.
     - The always-on unit's Miller capacitor is 7.3 um square (111 fF)
       instead of 7.7 um: 0.2277 to 0.2720 us at sf_cold and fs_hot (same
       command at fs_hot,sf_cold), T_15 3.50 to 4.45 us in the stability
       bench, T_7 / T_15 0.498.
   * - Three evaluate runs of ``make crossings`` were killed by the kernel
       for memory while a ``signoff run signoff/isaprint.toml -j 8`` was
       started beside them (twelve whole-circuit simulations at once).
     - Each whole-circuit simulation holds about 2.3 GB (``ps``, and
       /usr/bin/time -v on the evaluate bench), and the machine has 23 GB.
     - The crossings were run again alone. ``make test`` runs ``signoff
       run -j 7``; the memory that CI's run reached is in the README.
   * - ramp_loop_stability gave no value at ff_hot in CI's run at commit
       8bd542f (HOME=$(mktemp -d) bash .ci/run): the loop deck printed no
       phase margin, while the other corners read 96.3 to 144.6 deg.
     - The deck's operating point, reached only by gmin stepping, left the
       cells of the frozen ramp at their trip points, where the 2.1 um
       pull-downs draw crowbar current at ff, 85 C; that load on VVDD kept
       the loop gain under 0 dB from 1 kHz to 1 GHz. The same run folder's
       deck, run again by hand, gave the same miss.
     - Attempt 1, not committed: nodesets that start every cell latched,
       as on the ramp. The CI run folder's deck with them read 101.4 deg at
       k = 0 and 98.5 deg at k = 15 at ff_hot, and so did `signoff sim
       signoff/isaprint.toml ramp_loop --corner ff_hot,tt` at ff_hot; at tt
       the operating point was still in gmin stepping after 9.6 minutes and
       the run was stopped.
       Attempt 2, not committed: Q's nodeset at VDD/2 (the frozen VVDD)
       instead of 0.99 V. At tt (`--corner tt --samples 2`) all three runs
       read 95.5 deg, but the operating point came from gmin stepping again
       and the nominal run took about 10 minutes.
       Attempt 3, the fix: hand runs of the operating point alone showed
       that the current-controlled servo that set VG (gain 1e7 V/A), not the
       nodesets, sent it into gmin stepping: without the servo and with the
       nodesets the first Newton iteration converged with every cell
       latched. The servo is now a secant search in the control section on
       the DC source behind VG, on ln(header current / current that VVDD
       takes), to under 1 nA of VHOLD current in at most 12 operating
       points; a plain secant on the current itself missed by 13 nA at
       ff_hot, k = 15 after 12 points. One array serves both loops in turn,
       through links of 1 mohm and 1 Tohm, so the deck holds 1.8 GB instead
       of 3.45 GB. ``signoff sim signoff/isaprint.toml ramp_loop --corner
       tt --samples 0``: 95.45 deg (99.53 at k = 0) in 4.1 minutes;
       ``--corner ff_hot``: 98.43 deg (101.38 at k = 0) in 4.4 minutes.
   * - In CI's run at commit 91e190d (HOME=$(mktemp -d) bash .ci/run, 56
       minutes), ramp_loop_stability gave no value at ss_cold: the loop deck
       had not finished after its 10 minutes. The other corners read 95.5
       to 101.6 deg.
     - At ss, -40 C, 1.62 V the first Newton iteration of every operating
       point fails, with the array detached too, so each of the search's
       operating points took gmin stepping of about 40 s. Gmin stepping
       also dropped the nodesets: cell r00c00 sat at 0.387 V on both nodes,
       its trip point (hand runs of the operating point alone).
     - Each cell's QB is tied to VSS through 1e9 H (latched_cells.inc), so
       every cell is latched at DC whatever the operating point's path, and
       the inductors are open above a few Hz like the deck's holds. The
       search starts near the typical VSG (VDD - 1.05 V at k = 0, VDD -
       0.6 V at k = 15) and stops at 0.1 % of the load current. The deck
       now uses KLU, which took one gmin-stepped operating point of
       ss_cold from about 50 s to under 15 s. ``signoff sim
       signoff/isaprint.toml ramp_loop --corner ss_cold --samples 0``: 96.34
       deg (103.24 at k = 0), every cell latched, in 13.3 minutes on the
       default solver and 2.5 minutes on KLU; ``--corner tt``: 95.45 deg in
       0.8 minutes on KLU (95.4515 on the default solver).
   * - The logic bench's first run on the sequencer gave 1085 failed
       checks, all in one case: EN falling in the first ARM cycle let the
       next EN through after the synchroniser's 2 to 3 cycles.
     - The purge counter was cleared one edge after the evaluation left OFF,
       so a full count survived an abort on that first ARM cycle and the
       20-cycle purge was skipped.
     - The counter is also cleared on the edge that leaves OFF. ``python3
       bench/logic.py`` then gives failures = 0 and unknown_outputs = 0.
   * - CI's run on a clean clone of commit c9131fa (HOME=$(mktemp -d) bash
       .ci/run) took 63.2 minutes against the 60-minute budget, while the
       same design at 82affe2 took 55.3. Both exited with status 0.
     - The energy bench runs its two simulations one after the other (14.7
       and 9.5 minutes), which keeps the runs that signoff starts at once
       at one ngspice each and the memory at 17.2 GB. It started at minute
       23, ended at minute 51 and held back the planted faults, which start
       after the last bench, while every other bench had ended at minute 46.
     - The benches that hold the RTL sequencer take its clock as a digital
       source. As an analog pin its edges set the time step of the whole
       core for nothing analog: 0 to 1.3 us of the evaluation, with no
       control moving, took 128 s with the pin and 20 s with the source
       (tt, seed 1). The evaluate deck went from 14.3 to 16.9 minutes to
       6.6 to 9.4, and CI's run on a clean clone of commit 992ba76 took
       52.9 minutes, of which the sign-off of isaprint's rows took 38.6.
   * - The stability deck's power-up at k = 15, on a 5 ns step, gave
       keep_typical 90.2 % at ss_cold (seed 1) where 0.5 ns gave 98.0 %.
     - The cells that part last at the cold corners dwell near their
       metastable point for a few ns, and a 5 ns step decided them: against
       1 ns it changed 26 cells at ss_cold, and 2 ns changed 3.
     - The power-up runs on a maximum step of 1 ns. ``make step-check``
       (1 ns against 0.5 ns, five corners, seed 1) then changes no cell at
       any corner.
   * - The first two-step OFF-entry clamp in the header's unit testbench
       (bench/unit/header_off_tb.sp, tt) drew 2.05 to 2.32 mA in repeated
       spikes and 42 pJ over the 200 ns after CLAMP rose.
     - The strong clamp's gate followed the VG detector alone, which tripped
       while VVDD was still near VDD. The strong clamp then pulled VVDD
       down fast, its coupling kicked the segment gates back below the
       detector's threshold, the strong clamp let go, and the cycle
       repeated.
     - The strong clamp also waits for VVDD low (the AOI of the header
       takes both the detector and VVDD). The same testbench then peaks at
       0.334 mA for 19.5 pJ.
   * - With the two-step clamp in, the whole circuit still peaked at 7.54
       and 7.72 mA over the 200 ns after EN fell (``signoff sim
       signoff/isaprint.toml energy --corner tt --samples 2``), against the
       project's 2 mA row, while the header alone drew 0.334 mA.
     - A copy of the energy bench's core deck (tt, seed 1) with each
       block's supply current probed: PURGE rose with CLAMP and raised
       every word line while the header was still on and the bit lines
       were held low, so the cells ran VVDD into the bit-line holds. The
       header carried 6.46 mA at the peak and 75.0 pC over the 200 ns, and
       the 16 word lines rising in one edge drew 4.09 mA.
     - The row decoder raises the word lines for the purge only once the
       header's strong-clamp gate SG is high (header off, VVDD low), and in
       four groups of four about 2.8 ns apart at tt. The same probed deck
       then peaks at 1.15 mA, 10.2 pC over the 200 ns. The purge starts
       about 85 ns after EN falls, so the sequencer holds OFF for 23
       cycles instead of 20 to keep the purge itself at least 1 us long.
   * - The first cell model referred the noise of the whole cell, its loop
       opened at the switching point, to PL's gate through the static gain
       (the model bench at tt, seed 1, run under tools/run_bench.py's
       command environment): sigma 2.56 mV, HD 4.46 % at k = 15.
     - That referral weighs NL's noise by g_m,NL / g_m,PL, about 1.7 where
       the cell parts, while NL's threshold weighs 0.09 to 0.11 of PL's on
       the power-up, so the same device counted differently as offset and
       as noise.
     - Each device's own gate-referred noise (PL and NL biased at the
       switching point, drain current read through a current-controlled
       source) is weighted by its power-up weight: sigma 1.02 mV, HD
       1.63 % (same run, before the k = 0 step of the entry below).
   * - The noise check with its noise in series with the gates (now
       ``python3 tools/noise_check.py --gate``): one cell with seeded gate
       noise sized from .noise landed the other way in 0.34 and 0.47 of 300
       runs at 1 sigma past its flip point and 0.24 and 0.32 at 2 sigma,
       where the model gives 0.16 and 0.023 (tt, k = 0 and k = 15, seed 1).
     - A gate source drives its changes through the gate capacitance into
       the cell's nodes, a current that grows with frequency and that the
       channel's own noise does not make: the share at 2 sigma, k = 0, grew
       from 0.16 to 0.24 and 0.42 as the noise's sample time shrank from
       2.9 to 0.73 and 0.18 ns (README, noise check). A first variant with
       drain-current noise sources landed low in more than half of its runs
       at a positive offset, which points at an error of that variant; it
       was not kept.
     - The noise drives a current g_m v_n in each device's channel, g_m
       being the device's present current times its g_m / I_D where the
       cell parts, and the gate source keeps only the offset. ``make
       noise-check`` then agrees in all four cases (0.140, 0.030, 0.157 and
       0.010 against 0.159 and 0.023), and the share no longer moves with
       the sample time (README, noise check).
   * - The cell model's conduction time T started where VVDD crossed 10 %
       of the highest point of the ramp waveform, and the model's ramp
       deck stops at 85 % of VDD, so T started at 8.5 % of VDD: 0.11 and
       1.11 us at tt, k = 0 and 15, against 0.106 and 1.06 us from 10 % of
       VDD (``make model-sweep``, seed 1). The agreement bench, whose
       waveform runs to VDD, took it from 10 % of VDD.
     - The reference level was read from the waveform, which the stop
       added to the ramp deck had shortened.
     - The level is 10 % of the corner's VDD from the header. HD after
       trim moved by at most 0.033 points (ff_hot, seed 2, 1.872 to
       1.839 %), every code stayed, and the worst run reads 2.246 % against
       2.263 % (``signoff sim signoff/isaprint.toml model --corner
       tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 2``).
   * - The model's k = 0 ramp on the ramp deck's 5 ns print step put the
       parting VVDD 14 mV off the same deck on 2.5 ns (tt), and HD at k = 0
       0.12 points off.
     - The k = 0 ramp rises 1.8 V in about 0.3 us, 30 mV a nanosecond.
     - The model's ramp deck runs on a largest step of (k + 1) x 1 ns.
       Halving it and the one-cell step (``python3 tools/model_sweep.py
       --corners tt --half-step``) then moves HD by at most 0.009 points at
       every code, and the trim keeps its code.
   * - The agreement bench took 6.1 minutes where its power-up takes about
       4, and printed a failed measure at its end.
     - In batch mode ngspice runs a deck's own analyses again after a
       control block that does not quit.
     - Every control block that follows a deck's .tran ends with quit.
   * - The whole-circuit evaluation with the core returning to OFF at DONE
       printed ``Error: time reversal (7.574999e-06->7.571814109e-06) in
       Icarus Shim VPI!`` twice, and the hand runner voided it (tt, seed 1,
       10 ns step). The voted-row deck met the same at 1.275 us, where the
       first FULLON rises.
     - d_cosim cannot undo a time step that ngspice rejects after Icarus
       has run to its end. The OFF entry after the last row moves the
       header's gates and clamps while clock edges arrive, and a step
       there was rejected after the edge at 7.575 us had been run.
     - The evaluate deck puts a breakpoint every 0.5 ns through the 250 ns
       after the OFF-entry edge (a zero-amplitude pulse at the host
       timing's t_off_entry), and the voted-row deck runs on a 1 ns
       largest step. The evaluate deck then ran clean at tt (seed 1), and
       the voted-row deck at tt (seeds 1 and 2).
   * - The mapped sequencer at transistor level never raised DONE in the
       power-down deck (ff_hot, seed 1): the ramp counter held 5 for two
       edges, RAMP lasted 11 cycles where the RTL takes 9, and the state
       flops lost their one-hot state. The same run of the netlist mapped
       before the vote counted 3, 1, 4 in RAMP at ff_hot.
     - ngspice's default trtol of 7, in a deck without XSPICE devices,
       let steps of 0.16 to 0.47 ns cross a gated clock's edge, and flops
       missed edges or took them twice. A clock-gate cell of 1x drive on
       40 clock pins made the edge about 1 ns long and the fault likelier.
       The same netlist counted correctly at tt on the same step.
     - The groups of 36 to 48 flops take sky130_fd_sc_hd__dlclkp_4, and
       every deck of the mapped sequencer sets trtol=1 (steps of 3 to
       50 ps across the edges, 1.5 times the time points). The counter then
       counts 0 to 8 in RAMP at ff_hot and tt, and the logic bench passes
       on the mapped netlist in Icarus as on the RTL.
   * - The power-down deck with the mapped sequencer (6.2 GB) was killed by
       the kernel while three other simulations ran beside it.
     - The voted sequencer has 6,629 MOS devices, 2.5 times the one
       before, and each holds about 0.6 MB in ngspice.
     - The power-down bench runs the core with the RTL sequencer and the
       mapped sequencer alone side by side, as the energy bench does, and
       takes its turn alone (bench/gate_level.py), so it never runs beside
       the energy benches' sequencer runs.
   * - The voted sequencer's energy a cycle read 1.61 and 1.64 pJ, about a
       third above an estimate from the held-low sense outputs.
     - The stand-in sense outputs toggled every 150 ns in three phases, two
       of which were the same, so all 16 columns changed 34 times in a
       voted power-up where the array's read changes them at most once.
     - The stand-in's half-period is the timing's sense_half: one row's
       read in an evaluation, one power-up in a voted one, in two phases.
   * - The array's power-up at k = 0 on the stability deck's 1 ns step
       differed from 0.5 ns in 27 cells at ss_cold and 22 at sf_cold
       (seed 1), and the purge bench's reference on the core in 20 cells
       at tt against 0.25 ns.
     - At k = 0 VVDD rises about 7 V/us where the cells part, so a
       nanosecond step still decides the cells of smallest offset.
     - ``python3 tools/step_check.py --code 0`` shows 0.25 ns against
       0.125 ns changing no cell at any corner. The benches at k = 0 that
       count cells compare them with their own states (voted_row) or need
       full-rail values only (the purge's preload); README, step check.
   * - The power-down bench read 3,066 nA with EN low and CLK stopped, 3,049
       nA of it in the mapped sequencer (ff_hot, seed 1), against about
       40 nA before the vote.
     - The stand-in sense outputs of the sequencer's run kept toggling
       after the read, and D now feeds the vote counters' adders, which
       switched at every change.
     - The stand-ins hold low from the timing's t_sense_end, through a kit
       AND gate on the host's supply, as the sense latches hold D once the
       read is over. A first version stopped them with the PULSE source's
       count of pulses, which left one stand-in at 0.75 V after its last
       pulse (tt, seed 1) and 253 nA in the energy bench's leakage window. The
       power-down bench then read 91.5 nA (ff_hot, seed 1, the hand runner)
       and 87.1 nA in CI's run named in the README.
   * - The energy bench's sequencer leakage read -114 nA (tt, seed 1): the
       supply took charge back in its window, 150 ns after EN fell.
     - The window opened 50 ns after the stand-in sense outputs fell at
       1.8 us, the sequencer's last input change, while its nodes were still
       settling and gave charge back to the supply.
     - The leakage window opens 300 ns after EN falls. CI's run named in
       the README read 9.5 and 13.2 nA (seeds 1 and 2).
   * - CI's run of commit c630e2f took 59.4 minutes (3,561 s) in the CI of
       another machine, 39 s inside the budget. On this machine the tree at
       2b08513, which differs from it in the energy bench's leakage window
       and the purge bench's runner, took 54.7 minutes.
     - The mapped sequencer's runs take turns: the power-down run starts
       after the 30 runs of the evaluate, stability and model rows and
       holds its turn alone for 19 minutes, and the energy benches' three
       sequencer runs follow it for 7 to 8 minutes. The planted faults and
       signoff/puf_array.toml (2.2 minutes) then ran one after the other.
     - ``make test`` runs pytest and the block configurations beside the
       macro's sign-off, on the eighth core, one run at a time (1.5 GB).
       CI's runs of 611fc8f and 2ad36f3 took 52.6 and 55.4 minutes here
       (README).
   * - The model bench under the hand runner gave slightly different
       figures from sign-off's run at the same corner and seed.
     - tools/run_bench.py called the kit's ``.lib`` sections (``tt_mm`` and
       the like, with a cap file added at two corners), where sign-off
       includes the kit's parameter, model, corner and passive files
       itself with its own switches. The stability and model benches'
       tt reference die took the same ``.lib`` form, so at the other
       corners it was not quite sign-off's tt die of the same seed.
     - The hand runner writes sign-off's header (switches, files and order,
       res and cap from the corner) and the benches' tt reference die is
       built by it. The model bench at tt, seed 2, now reads 1.78342 % under
       both (``signoff sim signoff/isaprint.toml model --corner tt
       --samples 2`` and ``python3 bench/model_hd.py`` in the hand runner's
       environment), and the two headers differ by one trailing space.
   * - The first hand run of the model bench with the enrollment dies
       stopped at once: ngspice could not find the folder's blocks.spice.
     - The run folder was given as a relative path, which the hand
       runner wrote into the header and netlist lines, while ngspice runs
       in the folder.
     - The hand runner resolves the folder before it writes anything.
   * - The datasheet gave the power-down current as the macro's whole
       draw, and did not say that IREF must stay fed while EN is low.
     - The row counts VDD alone, and the ramp bias's reference diode stays
       on in OFF, so the host's 1 uA still flows into IREF and to VSS in
       power-down. The ramp blocks need IREF settled by START: a run with
       the host's current stopped in power-down and restarted 50 ns before
       ARM (tt, k = 0, seed 1; its deck is not in the project) left VVDD
       under 10 % of VDD when RAMP ended, so FULLON and not the ramp
       decided the cells. The project's benches keep IREF fed throughout
       and showed neither point.
     - The pin table says that IREF sinks its current in every state and
       must stay fed while EN is low, section 4.1 gives the power-down
       figure as VDD's with IREF's 1 uA beside it, and the row's source
       names VDD alone.
   * - The datasheet, the README and the design review said that the model
       agrees with seeded transient-noise power-ups of one cell.
     - ``make noise-check`` sizes each device's noise from its
       gate-referred density where the cell parts and drives it as
       g_m v_n, g_m being the device's present current times its g_m / I_D
       there, so its drain-noise density goes as I^2 / I_p: below the
       device's own channel noise (2qI in weak inversion) through the slow
       approach before the cell parts, which is the noise that the model's
       window leaves out. Runs with each cross-coupled device's own shot
       noise 2qI (tt, k = 1, seed 1, one extracted interior cell; their
       decks are not in the project) read a larger noise at PL's gate than
       the model's.
     - The three documents say that the check tests the model near the
       parting point and not the noise that the devices add before it,
       and the datasheet's section 5 names the cell's windowed noise as the
       model's figure. The model's figures stay the model's, as the
       specification names the model and the .noise estimate for the HD
       row; the tool's own description says the same.
