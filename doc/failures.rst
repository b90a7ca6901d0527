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
     - Not pinned down. The extraction adds 4,334 coupling capacitors,
       3,232 of them under 0.1 fF.
     - None yet: the macro's benches simulate the schematic array, listed
       as pending item layout_in_macro.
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
