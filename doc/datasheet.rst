=====================================
isaprint 256-bit SRAM PUF macro
=====================================

1 Description
=============

isaprint gives a SKY130 radio transceiver a device fingerprint of 256 bits at
every wake-up. The fingerprint is the power-up state of a 16 x 16 array of
symmetric 6T cells. The array supply VVDD rises on a ramp whose slope is set
by a 4-bit code, so that mismatch rather than noise decides each cell. A
sequencer runs one evaluation from the host's 20 MHz clock and sends the 16
rows out one at a time.

The header is a segmented PMOS switch (1, 1, 2, 4 and 8 units of
pfet_01v8_hvt, each with a MIM Miller capacitor from gate to VVDD). The ramp
driver discharges the selected units' gates with the 1 uA reference, so VVDD
rises linearly in T_k = (k + 1) x 0.25 us at tt. Before the ramp, a preset
loop holds the gates where the selected units together carry the ramp's own
current, and a clamp holds VVDD at VSS. The rows are read through bit-line
precharge and StrongARM sense amplifiers.

The block diagram is given below.

::

   IREF --> ramp_bias --IRAMP--> ramp_driver --VG--> header --VVDD--+
                                     ^             ^    ^           |
                               PRESET START   T[3:0] FULLON PD CLAMP v
   CLK RST_N EN TRIM VOTES --> sequencer --A WLEN PURGE--> row_decoder --WL--> puf_array 16 x 16
                                 |   ^                                           | BL, BLB
                                 |   +-- D[15:0] <-- sense_amp x 16 <-- precharge x 16
   DOUT DMASK ROW VALID DONE <---+

2 Pins
======

The macro has one supply domain. Every digital pin swings between VSS and
VDD. The pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     -
   * - IREF
     - input
     - 1 uA from the host into the pin, sunk to VSS in every state, power-down
       included; keep it fed while EN is low. Pin voltage at most 1.0 V.
   * - CLK
     - input
     - 20 MHz
   * - RST_N
     - input
     - asynchronous reset, active low
   * - EN
     - input
     - high: evaluate once and hold the result; low: power down and purge
   * - TRIM[3:0]
     - input
     - ramp code k, taken with VOTES on the first exit from OFF after EN
       rises, 3 to 9 cycles after EN rises; hold both from EN rising to DONE
   * - VOTES[1:0]
     - input
     - 0: one power-up reads all 16 rows; 1, 2, 3: 3, 5, 7 power-ups a row
       and a majority vote
   * - DOUT[15:0]
     - output
     - one row of the fingerprint, the majority of its reads when voted
   * - DMASK[15:0]
     - output
     - columns of DOUT whose reads were not all equal; zero when VOTES is 0
   * - ROW[3:0]
     - output
     - row index of DOUT
   * - VALID
     - output
     - high for one cycle per row
   * - DONE
     - output
     - all 16 rows sent; held until EN falls

3 Operating conditions
======================

The macro is characterised over the conditions below. The five corners of
section 6 combine them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Supply VDD
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Clock CLK
     -
     - 20 MHz
     -
   * - Reference current IREF
     -
     - 1 uA
     -

The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives
high), ff_hot (ff, 1.98 V, 85 C, passives low), sf_cold (sf, 1.62 V, -40 C)
and fs_hot (fs, 1.98 V, 85 C).

4 Operation
===========

An evaluation runs through the states below. Cycle counts are for code k.

.. list-table::
   :header-rows: 1

   * - State
     - Cycles
     - Action
   * - OFF
     - at least 8
     - PD high: VVDD clamped to VSS, word lines high, bit lines held low (the purge)
   * - SYNC
     - 2
     - EN through a two-flop synchroniser
   * - ARM
     - 4
     - PD low: word lines low, ramp bias awake, PRESET holds VG, clamp on; TRIM and VOTES taken on its first edge
   * - RAMP
     - 5 (k + 1) + 4
     - START: clamp and preset released, VG falls at I_R, VVDD ramps and the cells decide
   * - FULLON
     - 2
     - every segment gate to VSS, bit-line hold released
   * - READ
     - 3 x 16
     - per row: precharge, word line on, sense amplifiers fire, D captured, VALID
   * - DONE
     - until EN falls
     - DONE high, outputs held; the core back in OFF one cycle after the last row, the sequencer's clock gated 8 cycles later

One evaluation at k = 15 takes 142 cycles (7.1 us) from EN rising on a
purged array to DONE, and 148 cycles (7.4 us) from EN raised with the
reset's release, which waits for the whole purge. EN low forces OFF at once
in any state. At OFF entry the header's gates rise against a weak clamp,
and the strong clamp follows once the header is off. The purge raises the
word lines in four groups of four only once the strong clamp is on, 64 to
120 ns after OFF entry, and OFF is held for 8 cycles before a new
evaluation starts, so every evaluation starts from a purged array. The
curves of VVDD at four codes are shown in the figure below.

.. image:: datasheet_vvdd.png

Figure 1. VVDD of the transistor ramp at k = 0, 3, 7 and 15, tt, seed 1,
extracted array, up to 85 % of VDD, where the model's ramp runs stop
(``make model-sweep``, drawn by tools/datasheet_plots.py).

4.1 Voted evaluation
--------------------

With VOTES above 0 each row is read after N complete power-ups (OFF with its
purge, ARM, RAMP, FULLON), and each power-up reads that row alone. The
sequencer counts the ones of every column, and after the N-th read DOUT is
the majority (a count of at least (N + 1) / 2), DMASK marks every column
whose count is neither 0 nor N, and VALID is high for one cycle. DONE
follows row 15. The cycles of one voted power-up are given below.

.. list-table::
   :header-rows: 1

   * - k
     - OFF
     - ARM
     - RAMP
     - FULLON
     - READ of one row
     - Power-up
   * - 0
     - 9
     - 4
     - 9
     - 2
     - 3
     - 27 cycles (1.35 us)
   * - 15
     - 9
     - 4
     - 84
     - 2
     - 3
     - 102 cycles (5.1 us)

A voted fingerprint is 16 N power-ups, less the OFF after the last and plus
the synchroniser's cycles, from EN rising on a purged array to DONE. Its
times are given below.

.. list-table::
   :header-rows: 1

   * - k
     - N = 3
     - N = 5
     - N = 7
   * - 0
     - 64.55 us
     - 107.75 us
     - 150.95 us
   * - 15
     - 244.55 us
     - 407.75 us
     - 570.95 us

A voted fingerprint at N = 7 and k = 15 takes 21.9 nJ at tt (112
power-ups of 0.070 nJ in the core and 0.126 nJ in the sequencer), against
0.359 nJ for one unvoted evaluation (section 6.1). After DONE the core is
back in OFF and only the sequencer's clock gates take the clock: with EN
high and CLK running the macro draws 754 nA at ff_hot, 1 us after DONE.
With EN low and CLK stopped it draws 87 nA from VDD at ff_hot, and IREF
still sinks its 1 uA.

The host enrolls with N = 7 and keeps DOUT and DMASK as helper data, and
reads later with N = 5 and compares the unmasked bits only. For enrollment
across temperature it enrolls at -40, 27 and 85 C and masks every bit that
any enrollment masked or that two enrollments read differently. Section 6.3
gives the HD of each mode.

5 Trim procedure
================

The code is trimmed once per die in production, at tt. The die's cell model
(section 6.2) gives each code's flip probability for every cell. The trim
picks the code with the fewest unstable bits (flip probability above 1 %),
ties going to the lower HD and then to the lower code. The die keeps that
code at every corner, and TRIM[3:0] is driven with it at every evaluation.
The flip probability and the unstable bits of one die at every code and
corner are shown below.

.. image:: datasheet_flips.png

Figure 2. Mean flip probability and unstable bits against code, seed 1, at
the five corners (``make model-sweep``, model, drawn by
tools/datasheet_plots.py). The trim at tt picks k = 1 for this die.

In this model the code moves HD by 0.08 points at tt and by 0.31 to 0.64
points at the other corners. The model's figure for the cell's white noise
through its window stays near 1.0 mV at every code, because the device's
density goes as 1 / I and the regeneration time as C / g_m, and flicker
noise adds under 1 % to sigma. The code mostly moves the offsets' weights
(the pull-downs weigh 0.09 at k = 0 and 0.11 at k = 15 at tt), so the trim
gains less than the technique's aim suggests.

6 Characteristics
=================

6.1 Transistor, logic and flow rows
-----------------------------------

The rows below are the transistor-level, logic and flow rows. Each gives its
limit, its worst value and where it was, and its source. Transistor rows
simulate Magic's extraction of the drawn array (capacitance only) with the
schematics of the other blocks. Every figure comes from CI's run on a clean
clone of commit 2b51c8b (``make test``, seeds 1 and 2 where the row has
samples), whose circuits are the ones described here. The rows that name
the mapped sequencer add its transistor-level run beside the whole circuit's.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst (where)
     - Source
   * - ones_fraction
     - at least 35, at most 65 %
     - 48.44 % (sf_cold sample 1)
     - transistors, extracted array
   * - keep_typical
     - at least 85 %
     - 94.92 % (fs_hot sample 1)
     - transistors, extracted array
   * - readout_time
     - at most 8 us
     - 7.375 us (ff_hot sample 1)
     - transistors, extracted array
   * - powerdown_current
     - at most 500 nA
     - 87.07 nA (ff_hot)
     - transistors, extracted array, mapped sequencer, VDD alone
   * - energy
     - at most 5 nJ
     - 0.359 nJ (tt sample 1)
     - transistors, extracted array, mapped sequencer
   * - ramp_time_slowest
     - at least 3.2, at most 4.8 us
     - 3.504 us (sf_cold sample 1)
     - transistors, extracted array
   * - ramp_time_fastest
     - at least 0.2, at most 0.3 us
     - 0.2278 us (sf_cold sample 1)
     - transistors, extracted array
   * - function_typical
     - at least 256 bits
     - 256 bits (tt sample 1)
     - transistors, extracted array
   * - function_every_corner
     - at least 256 bits
     - 256 bits (tt sample 1)
     - transistors, extracted array
   * - ramp_loop_stability
     - at least 45 deg
     - 95.45 deg (tt)
     - transistors, extracted array
   * - logic_bench
     - at most 0
     - 0 (tt)
     - RTL, Icarus
   * - logic_reset
     - at most 0
     - 0 (tt)
     - RTL, Icarus
   * - flow_setup_slack
     - at least 0 ns
     - 36.3 ns (tt)
     - stock OpenROAD flow
   * - flow_hold_slack
     - at least 0 ns
     - 0.1574 ns (tt)
     - stock OpenROAD flow
   * - flow_violations
     - at most 0
     - 0 (tt)
     - stock OpenROAD flow
   * - vvdd_at_fullon
     - at least 70 %
     - 96.03 % (fs_hot sample 2)
     - transistors, extracted array
   * - vvdd_above_vss
     - at least 0 mV
     - 80.56 mV (ff_hot sample 1)
     - transistors, extracted array
   * - vvdd_held_in_arm
     - at least 0 mV
     - 96.89 mV (fs_hot sample 1)
     - transistors, extracted array
   * - vvdd_below_vdd
     - at least 0 mV
     - 81.95 mV (fs_hot sample 1)
     - transistors, extracted array
   * - ramp_time_fastest_typical
     - at least 0.2, at most 0.3 us
     - 0.2361 us (tt sample 1)
     - transistors, extracted array
   * - split_slope_fastest
     - at least 0.67, at most 1.5
     - 0.8098 (fs_hot sample 2)
     - transistors, extracted array
   * - split_slope_slowest
     - at least 0.67, at most 1.5
     - 0.9643 (ss_cold sample 2)
     - transistors, extracted array
   * - preset_error_fastest
     - at least -25, at most 250 mV
     - 170.4 mV (ff_hot sample 2)
     - transistors, extracted array
   * - preset_error_slowest
     - at least -25, at most 50 mV
     - -8.891 mV (fs_hot sample 1)
     - transistors, extracted array
   * - preset_settled_fastest
     - at most 5 mV
     - 0.3232 mV (ss_cold sample 2)
     - transistors, extracted array
   * - preset_settled_slowest
     - at most 5 mV
     - 0.3541 mV (ss_cold sample 2)
     - transistors, extracted array
   * - ramp_time_middle
     - at least 0.45, at most 0.55
     - 0.4977 (ss_cold sample 2)
     - transistors, extracted array
   * - fullon_above_vss
     - at least 0 mV
     - 1597 mV (sf_cold sample 2)
     - transistors, extracted array
   * - fullon_below_vdd
     - at least 0 mV
     - 98.15 mV (ss_cold sample 1)
     - transistors, extracted array
   * - abort_vvdd_back
     - at most 100 ns
     - 38.71 ns (ss_cold sample 1)
     - transistors, extracted array
   * - abort_above_vss
     - at least 0 mV
     - 99.98 mV (fs_hot sample 1)
     - transistors, extracted array
   * - abort_below_vdd
     - at least 0 mV
     - 720.1 mV (sf_cold sample 1)
     - transistors, extracted array
   * - core_powerdown_current
     - at most 300 nA
     - 10.17 nA (ff_hot)
     - transistors, extracted array
   * - off_entry_peak_current
     - at most 2 mA
     - 1.134 mA (tt sample 1)
     - transistors, extracted array
   * - idle_current_after_done
     - at most 1000 nA
     - 754.4 nA (ff_hot)
     - transistors, extracted array, mapped sequencer
   * - voted_row
     - at least 16
     - 16 bits (tt sample 1)
     - transistors, extracted array
   * - purge_residual
     - at most 0.1 mV
     - 0.01037 mV (sf_cold)
     - transistors, extracted array
   * - voted_fingerprint_energy
     - at most 35 nJ
     - 21.91 nJ (tt)
     - transistors, extracted array, mapped sequencer

6.2 Model rows
--------------

The cell model (model/) reads each array device's drawn threshold shift from
the benches' own netlist and seed, takes one cell's weights, regeneration
time and gate-referred noise (.noise, flicker included) from simulations on
the transistor ramp's own VVDD at the corner, and gives each cell's flip
probability as below.

::

    p_i = Phi(-|V_os,i| / sigma),   HD = mean of 2 p_i (1 - p_i)

The model rows are given below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst (where)
     - Source
   * - hd_after_trim
     - at most 5 %
     - 2.246 % (ff_hot, seed 1)
     - model
   * - hd_after_trim_stretch
     - at most 2 % (stretch)
     - 2.246 % (ff_hot, seed 1), missed at ff_hot and ss_cold, seed 1
     - model
   * - model_agreement
     - at least 95 %
     - 98.83 % (tt, seed 1)
     - model against transistors, extracted array
   * - agreement_every_corner
     - at least 95 %
     - 98.05 % (sf_cold and fs_hot, seed 2)
     - model against transistors, extracted array, five corners

HD after trim over both seeds runs from 1.58 to 2.25 %. Seed 1 is trimmed
to k = 1 and seed 2 to k = 15, each with 15 to 25 unstable bits at its
corners. The noise of the cell through its window is 0.94 to 1.19 mV and
the offsets' spread 34.2 to 34.7 mV rms. The HD rows come from ``signoff
sim signoff/isaprint.toml model --corner tt,ss_cold,ff_hot,sf_cold,fs_hot
--samples 2`` and the agreement from ``signoff sim signoff/isaprint.toml
agreement --corner tt --samples 2``, on the tree that brought this
datasheet, and CI's run on a clean clone of commit 2b51c8b read the same
range. CI's run on commit 9df6dc4 read 1.60 to 2.26 % with the same codes, its conduction time starting at 8.5 % of VDD in
place of 10 % (design failures list). A transient check of one cell
(``make noise-check``) sizes each device's noise from its density where the
cell parts, so it tests the model near the parting point and not the noise
that the devices add before it, which the model leaves out.

.. image:: datasheet_hd.png

Figure 3. HD after trim at each corner, seeds 1 and 2 (model, the model bench's run named above,
drawn by tools/datasheet_plots.py).

6.3 Model of the modes
----------------------

The model of section 6.2 also gives the figures that a host relies on when
it votes or masks. With q_i = Phi(V_os,i / sigma) the chance that cell i
powers up to 1 at the trimmed code, and the votes of a row taken as
independent power-ups, the majority of N votes, the voted HD, the mask of
an enrollment of M votes at each enrollment e and the HD of a read r on the
bits it leaves are as below.

::

    Q_N(q)   = sum over j >= (N + 1) / 2 of C(N, j) q^j (1 - q)^(N - j)
    HD_N     = mean_i 2 Q_N(q_i) (1 - Q_N(q_i))
    keep1_i  = prod_e q_i,e^M,   keep0_i = prod_e (1 - q_i,e)^M
    HD_mask  = sum_i [keep1_i (1 - Q_N(q_i,r)) + keep0_i Q_N(q_i,r)] / sum_i (keep1_i + keep0_i)
    masked   = 1 - mean_i (keep1_i + keep0_i)

The model's noise is the part faster than the cell's conduction time, and
the votes of a row are 1.35 to 5.1 us apart, so the votes are independent in
what the model counts. The host enrolls with N = 7 (M = 7) and reads with
N = 5. Across temperature the die of the corner's process is simulated at
-40, 27 and 85 C and 1.8 V with the same seed and the code trimmed at tt,
and a bit is masked where any of the three enrollments masked it or where
their majorities differ. The mode rows are given below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst (where)
     - Source
   * - hd_voted
     - at most 2 %
     - 1.231 % (ff_hot, seed 2)
     - model, HD_5
   * - hd_masked
     - at most 0.1 %
     - 0.0596 % (ff_hot, seed 1)
     - model, M = 7 at the corner, N = 5
   * - masked_share
     - at most 10 %
     - 5.36 % (ff_hot, seed 1)
     - model, the same enrollment
   * - hd_across_temperature
     - at most 1 %
     - 0.0277 % (ff_hot, seed 1)
     - model, M = 7 at -40, 27 and 85 C, 1.8 V, read at the corner with N = 5

The HD at each vote count is given below for every corner, the worse of
seeds 1 and 2.

.. list-table::
   :header-rows: 1

   * - Corner
     - N = 1
     - N = 3
     - N = 5
     - N = 7
   * - tt
     - 1.783 %
     - 1.104 %
     - 0.864 %
     - 0.745 %
   * - ss_cold
     - 2.111 %
     - 1.328 %
     - 1.022 %
     - 0.854 %
   * - ff_hot
     - 2.246 %
     - 1.517 %
     - 1.231 %
     - 1.094 %
   * - sf_cold
     - 1.783 %
     - 1.188 %
     - 0.923 %
     - 0.768 %
   * - fs_hot
     - 1.625 %
     - 1.085 %
     - 0.912 %
     - 0.819 %

N = 1 is the HD after trim of section 6.2. A vote of 5 brings the HD to 0.46
to 0.67 of its unvoted value, the least gain at ff_hot, seed 2 (trimmed to
k = 15). An enrollment of 7 votes at the
read corner masks 3.8 to 5.4 % of the bits, and the unmasked bits then
differ in 0.037 to 0.060 % of the reads with N = 5. Enrollment across
temperature masks 6.5 to 9.0 % of the bits, and a read at any of the five
corners then differs in 0.0012 to 0.028 % of the unmasked bits. The
enrollment dies' own HD after trim runs from 1.50 to 2.67 % (the fs die at
-40 C, seed 1, the highest). The rows come from CI's run named in section
6.1, seeds 1 and 2 at each corner, in the model bench's run at the corner.

.. image:: datasheet_modes.png

Figure 4. HD against the vote count at each corner, and the masked HD of an
enrollment at the corner and of one across temperature (model, the model
runs of CI's run named in section 6.1, drawn by ``python3
tools/datasheet_plots.py --figures modes --runs`` with that run's
build/signoff/isaprint/spec/model).

7 Layout and area
=================

The array is drawn with gdstk (layout/puf_array.py). The cell is
point-symmetric, cells meet their neighbours mirrored, and a ring of dummy
cells with shorted devices surrounds the 16 x 16 array. The array is
138.9 um by 67.1 um with its ring, 9,326 um2, or 7.63 um by 3.64 um a cell.
It passes DRC in KLayout and Magic and matches its schematic in LVS
(signoff/puf_array.toml). The other blocks are not drawn.

.. image:: puf_array_layout.png

Figure 5. The drawn array (layout/puf_array_png.py).

8 What is not met
=================

The items below are open. The ramp time at the crossings, the vertical bit
correlation, the evaluate deck's time step, the header's layout and the
preset loop's row are listed with their reasons in
the project's pending list, which CI prints; the stretch row is printed
by the sign-off and gates nothing, and the blocks other than the array
are judged as schematics, as the sign-off does for what stays schematic.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - State
   * - HD after trim, stretch
     - At most 2 % is missed at ff_hot and ss_cold, seed 1 (section 6.2). The
       stretch row gates nothing.
   * - Ramp time at the crossings
     - With a fixed I_R, T_0 reads 0.311 us at ff, 85 C, 1.98 V, cap high and
       0.197 us at ss, -40 C, 1.62 V, cap low, and T_15 3.00 to 4.88 us at
       three crossings, against 0.2 to 0.3 and 3.2 to 4.8 us. The slope where
       the cells split does not move with VDD.
   * - Vertical bit correlation
     - Adjacent bits in a column correlate by +0.036 (ss_cold) and +0.037
       (sf_cold) over 16 seeds against a 95 % bound of 0.032, likely through
       the Q-to-Q coupling of vertically adjacent cells. The layout repair is
       not made.
   * - Time step of the evaluate deck at sf_cold
     - Halving the step moves its ones fraction by 1.17 to 1.56 points, on
       10, 2 and 1 ns, over the one point that lets a counted deck keep its
       step. Every read bit equals its cell in every run.
   * - Preset loop stability
     - The preset OTA's loop has no deck or row of its own yet.
   * - Blocks not drawn
     - Only the array is drawn. The header, ramp driver and bias, row
       decoder, word-line drivers, precharge and sense amplifiers are
       simulated as schematics with estimated wire loads.
