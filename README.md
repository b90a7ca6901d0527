# isaprint

isaprint is a 256-bit SRAM PUF hard macro for a SKY130 radio transceiver. It
gives the transceiver a device fingerprint at every wake-up: the power-up
state of a 16 x 16 array of symmetric 6T cells, whose supply rises on a
slope-controlled ramp. The slope sets how far noise, rather than mismatch,
decides each cell. Supply is 1.62 to 1.98 V, temperature -40 to 85 C, and the
host provides a 20 MHz clock and a 1 uA reference current.

## 1 Design

The array supply VVDD is raised by a segmented PMOS header (1, 1, 2, 4 and 8
units of pfet_01v8_hvt) whose gates are discharged by a current-starved ramp
driver. Every unit carries a MIM Miller capacitor from its gate to VVDD, so
the 1 uA gate current becomes a linear ramp, T_k = (k + 1) x 0.25 us at tt.
In ARM, with VVDD clamped, a unity-gain OTA drives the gates from either side
to a replica of all 16 units carrying the 1 uA together, and START releases
the clamp and the preset together. After the
ramp the header is driven fully on and the 16 rows are read one at a time
through bit-line precharge and StrongARM sense amplifiers. The sequencer
(rtl/isaprint_seq.sv) runs the evaluation from the 20 MHz clock.

```
 IREF 1uA --> ramp_bias --IRAMP--> ramp_driver --VG--> header (1+1+2+4+8 units, C_M each) --VVDD--+
                                       ^               ^   ^   ^                                |
                                 PRESET START       T[3:0] FULLON PD CLAMP                       v
 CLK, RST_N, EN, TRIM --> sequencer --A[3:0] WLEN PURGE--> row_decoder + wl_driver --WL[15:0]--> puf_array 16x16
        ^                     |                                                                  | BL/BLB[15:0]
        +---- D[15:0] <- sense_amp x16 <-SAE-- sequencer --PREB BLHOLD--> precharge x16 <--------+
 DOUT[15:0] ROW[3:0] VALID DONE <-- sequencer
```

The header has a CLAMP input of its own, so the clamp stays on through ARM
while PD is already low.

## 2 Results

The rows below were run on the schematic netlists, with the array's
schematic, at the commit that brought this table. Sample n runs with
mismatch seed n, and each cell gives the values of seeds 1 and 2. The rows
of the evaluate, energy, powerdown, core_leak and ramp_loop benches were not
run again by hand after the ramp driver and the header changed. The `signoff
run` of CI is their run, and figures from earlier designs are removed here.

The ramp, stability and abort benches read as below. The ff_hot column comes
from `signoff sim signoff/isaprint.toml ramp stability abort --corner ff_hot
--samples 2`, the others from `signoff sim signoff/isaprint.toml ramp
stability --corner tt,ss_cold,sf_cold,fs_hot --samples 2`. The abort rows at
the other corners were last run before the segment switches and Miller units
changed, so they are left to CI's run.

| Row                    | Limit          | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| keep_typical | at least 85 % | 100 | 87.11 to 88.67 | 92.58 to 94.53 | 88.67 to 89.84 | 76.17 to 81.64 |
| ramp_time_fastest | 0.2 to 0.3 us | 0.2562 to 0.2575 | 0.2655 to 0.2665 | 0.2603 to 0.2618 | 0.2406 to 0.2415 | 0.2886 to 0.2904 |
| split_slope_fastest | 0.67 to 1.5 | 0.9914 to 0.9924 | 1.002 to 1.004 | 0.8378 to 0.8409 | 1.009 to 1.011 | 0.7814 to 0.7844 |
| split_slope_slowest | 0.67 to 1.5 | 0.9906 to 0.9911 | 0.9812 to 0.9819 | 1.203 to 1.242 | 0.9815 to 0.9822 | 1.046 to 1.063 |
| preset_error_fastest | -25 to 250 mV | 146.8 to 156 | 132.8 to 142.3 | 166.5 to 175.6 | 129.2 to 138.7 | 154.5 to 163.5 |
| preset_error_slowest | -25 to 50 mV | -7.538 to 1.63 | -5.385 to 4.886 | -9.633 to -0.442 | -5.904 to 3.794 | -9.796 to -0.831 |
| preset_settled_fastest | at most 5 mV | 0.2834 to 0.2841 | 0.4036 to 0.4182 | 0.3153 to 0.3158 | 0.289 to 0.3027 | 0.2926 to 0.2943 |
| preset_settled_slowest | at most 5 mV | 0.338 to 0.386 | 1.257 to 5.728 | 0.407 to 0.436 | 0.1768 to 1.026 | 0.244 to 0.494 |
| ramp_time_middle | 0.45 to 0.55 | 0.5039 to 0.5039 | 0.5011 to 0.5011 | 0.5006 to 0.5008 | 0.5014 to 0.5015 | 0.4998 to 0.5 |
| fullon_above_vss | at least 0 mV | 1784 to 1784 | 1613 to 1614 | 1895 to 1897 | 1593 to 1594 | 1941 to 1942 |
| fullon_below_vdd | at least 0 mV | 96.03 to 96.06 | 95.59 to 95.97 | 97.47 to 97.68 | 96.07 to 96.1 | 96.37 to 96.48 |
| abort_vvdd_back | at most 100 ns |  |  | 4.932 to 5.05 |  |  |
| abort_above_vss | at least 0 mV |  |  | 100 to 100 |  |  |
| abort_below_vdd | at least 0 mV |  |  | 859.3 to 871.7 |  |  |

The rows of the other benches read as below in the `signoff run` of CI
(`HOME=$(mktemp -d) bash .ci/run` in a clean clone of commit c7c73fe,
schematic array, seeds 1 and 2 where the row has samples).

| Row                    | Limit          | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| function_every_corner  | 256 bits       | 256 | 256 | 256 | 256 | 256 |
| ones_fraction          | 35 to 65 %     | 43.75 to 47.66 | 44.53 to 48.44 | 45.7 to 48.05 | 46.09 to 48.44 | 47.27 to 48.44 |
| readout_time           | at most 8 us   | 7.075 | 7.075 | 7.075 | 7.075 | 7.075 |
| ramp_time_slowest      | 3.2 to 4.8 us  | 3.84 to 3.861 | 4 to 4.022 | 3.842 to 3.865 | 3.569 to 3.588 | 4.427 to 4.459 |
| vvdd_at_fullon         | at least 70 %  | 99.9 to 99.95 | 99.83 to 99.93 | 99.8 to 99.94 | 99.97 to 99.98 | 96.91 to 97.71 |
| vvdd_above_vss         | at least 0 mV  | 78.49 to 78.77 | 78.02 to 79.37 | 72.07 to 72.68 | 78.83 to 79.42 | 76.8 to 76.98 |
| vvdd_held_in_arm       | at least 0 mV  | 93.92 to 94.2 | 95.75 to 96.19 | 93.41 to 93.95 | 96.41 to 96.43 | 92.93 to 92.97 |
| vvdd_below_vdd         | at least 0 mV  | 98.88 to 98.9 | 98.87 to 98.98 | 97.84 to 97.87 | 98.71 to 98.76 | 98.73 to 98.78 |
| abort_vvdd_back        | at most 100 ns | 7.712 to 8.002 | 14.03 to 14.52 | 4.932 to 5.05 | 16.85 to 17.2 | 4.78 to 4.926 |
| abort_above_vss        | at least 0 mV  | 100 | 100 | 100 | 100 | 99.98 |
| abort_below_vdd        | at least 0 mV  | 838.8 to 851.2 | 811 to 825.9 | 859.3 to 871.7 | 702.6 to 714.4 | 1047 to 1060 |
| ramp_loop_stability    | at least 45 deg| 121.7 | 99.93 | 162 | 101.2 | 139.9 |
| powerdown_current      | at most 500 nA |  |  | 39.06 |  |  |
| core_powerdown_current | at most 300 nA |  |  | 9.696 |  |  |
| energy                 | at most 5 nJ   | 0.7427 to 0.7452 |  |  |  |  |

The same run gave the ramp and stability rows of the table above to the
digit, and its verdicts were SIGNOFF OPEN for isaprint (25 of 34 spec items
met, the 9 others all pending) and SIGNOFF PASS for puf_array, with every
planted fault caught. The power-down figure comes from the transistor models
at 85 C, as the row says. The kit's Liberty at ff_100C_1v95 puts the
sequencer's cells alone near 1.2 uA (design review of the plan, finding
R13); that figure is the plan's and was not run here.

The drawn array (doc/puf_array_layout.png, made by layout/puf_array_png.py)
is 138.9 um by 67.1 um with its ring of dummy cells, 9,326 um2 as signoff
reports it (puf_array.area_um2, `signoff run signoff/puf_array.toml --only
drawn`), or 7.63 um by 3.64 um a cell, whose pull-downs are 2.1 um wide. The
test chip of the power-up control thesis (Power-up control techniques for
reproducible SRAM PUFs, section 4.1) gives 17,181 um2 for its 256-bit array
with readout and power gates in 180 nm, of which the power control takes
2,158 um2. The array's own sign-off, `signoff run signoff/puf_array.toml`,
is part of CI; its figures are in the table of CI's run below.

The macro's benches simulate Magic's extraction of the drawn array
(capacitance only, with its coupling capacitors), on ngspice's KLU solver:
one evaluation on that netlist took 50 minutes on the default solver and 17
on KLU, each beside other runs (design failures list).

`make crossings` (tools/crossings.py, seed 1, extracted array, at the commit
that brought this text) ran the ramp, stability and evaluate benches once at
the four crossings that the locked corners leave out: ss_cold_1v98 (ss,
-40 C, 1.98 V, cap high), ff_hot_1v62 (ff, 85 C, 1.62 V, cap low),
ff_hot_cap_high (ff, 85 C, 1.98 V, cap high) and ss_cold_cap_low (ss, -40 C,
1.62 V, cap low). Every run finished, and five ramp-time figures missed, all
listed in signoff/pending. I_R is fixed, so T_k follows C_U VDD (design
review, finding C4), while the split slopes stayed within their rows at
every crossing.

| crossing | figure | value | limit | verdict |
|---|---|---|---|---|
| ss_cold_1v98 | ramp.ramp_us | 0.2853 | 0.2 to 0.3 | met |
| ss_cold_1v98 | ramp.slope_ratio | 0.9593 | 0.67 to 1.5 | met |
| ss_cold_1v98 | stability.ramp_us | 4.706 | 3.2 to 4.8 | met |
| ss_cold_1v98 | stability.slope_ratio | 0.9533 | 0.67 to 1.5 | met |
| ss_cold_1v98 | stability.t7_over_t15 | 0.5037 | 0.45 to 0.55 | met |
| ss_cold_1v98 | evaluate.ones_pct | 48.44 | 35 to 65 | met |
| ss_cold_1v98 | evaluate.bits_correct | 256 | 256 to  | met |
| ss_cold_1v98 | evaluate.readout_us | 7.075 |  to 8 | met |
| ss_cold_1v98 | evaluate.vvdd_fullon_pct | 88.93 | 70 to  | met |
| ss_cold_1v98 | evaluate.vvdd_low_margin_mv | 38.24 | 0 to  | met |
| ss_cold_1v98 | evaluate.vvdd_high_margin_mv | 93.72 | 0 to  | met |
| ff_hot_1v62 | ramp.ramp_us | 0.2121 | 0.2 to 0.3 | met |
| ff_hot_1v62 | ramp.slope_ratio | 0.8884 | 0.67 to 1.5 | met |
| ff_hot_1v62 | stability.ramp_us | 3.112 | 3.2 to 4.8 | missed |
| ff_hot_1v62 | stability.slope_ratio | 1.018 | 0.67 to 1.5 | met |
| ff_hot_1v62 | stability.t7_over_t15 | 0.5 | 0.45 to 0.55 | met |
| ff_hot_1v62 | evaluate.ones_pct | 50.39 | 35 to 65 | met |
| ff_hot_1v62 | evaluate.bits_correct | 256 | 256 to  | met |
| ff_hot_1v62 | evaluate.readout_us | 7.075 |  to 8 | met |
| ff_hot_1v62 | evaluate.vvdd_fullon_pct | 99.93 | 70 to  | met |
| ff_hot_1v62 | evaluate.vvdd_low_margin_mv | 40.36 | 0 to  | met |
| ff_hot_1v62 | evaluate.vvdd_high_margin_mv | 88.99 | 0 to  | met |
| ff_hot_cap_high | ramp.ramp_us | 0.3109 | 0.2 to 0.3 | missed |
| ff_hot_cap_high | ramp.slope_ratio | 0.8591 | 0.67 to 1.5 | met |
| ff_hot_cap_high | stability.ramp_us | 4.876 | 3.2 to 4.8 | missed |
| ff_hot_cap_high | stability.slope_ratio | 1.086 | 0.67 to 1.5 | met |
| ff_hot_cap_high | stability.t7_over_t15 | 0.4986 | 0.45 to 0.55 | met |
| ff_hot_cap_high | evaluate.ones_pct | 49.61 | 35 to 65 | met |
| ff_hot_cap_high | evaluate.bits_correct | 256 | 256 to  | met |
| ff_hot_cap_high | evaluate.readout_us | 7.075 |  to 8 | met |
| ff_hot_cap_high | evaluate.vvdd_fullon_pct | 88.78 | 70 to  | met |
| ff_hot_cap_high | evaluate.vvdd_low_margin_mv | 21.22 | 0 to  | met |
| ff_hot_cap_high | evaluate.vvdd_high_margin_mv | 87.22 | 0 to  | met |
| ss_cold_cap_low | ramp.ramp_us | 0.1968 | 0.2 to 0.3 | missed |
| ss_cold_cap_low | ramp.slope_ratio | 1.015 | 0.67 to 1.5 | met |
| ss_cold_cap_low | stability.ramp_us | 3.001 | 3.2 to 4.8 | missed |
| ss_cold_cap_low | stability.slope_ratio | 0.9582 | 0.67 to 1.5 | met |
| ss_cold_cap_low | stability.t7_over_t15 | 0.4983 | 0.45 to 0.55 | met |
| ss_cold_cap_low | evaluate.ones_pct | 48.83 | 35 to 65 | met |
| ss_cold_cap_low | evaluate.bits_correct | 256 | 256 to  | met |
| ss_cold_cap_low | evaluate.readout_us | 7.075 |  to 8 | met |
| ss_cold_cap_low | evaluate.vvdd_fullon_pct | 100 | 70 to  | met |
| ss_cold_cap_low | evaluate.vvdd_low_margin_mv | 53.7 | 0 to  | met |
| ss_cold_cap_low | evaluate.vvdd_high_margin_mv | 95.13 | 0 to  | met |

The runner's last line: `crossings: 5 figures missed, 0 runs failed`.

`make montecarlo` (tools/montecarlo.py, k = 15, Magic's extraction of the
array with its coupling capacitors, at the commit that brought this text)
powered the array up for seeds 1 to 16 at the five corners, four runs at
once. keep_pct compares each seed with the same seed at tt. Every seed kept
at least 85 % of its cells at every corner.

| corner | ones_pct least | mean | greatest | keep_pct least | mean | greatest | worst seed (keep) |
|---|---|---|---|---|---|---|---|
| tt | 44.9 | 50.1 | 54.3 | 100.0 | 100.0 | 100.0 | 1 |
| ss_cold | 44.9 | 49.7 | 52.7 | 88.7 | 92.2 | 94.9 | 5 |
| ff_hot | 44.1 | 50.0 | 54.7 | 95.7 | 97.8 | 99.2 | 11 |
| sf_cold | 44.5 | 50.0 | 55.5 | 90.6 | 94.0 | 96.1 | 5 |
| fs_hot | 44.5 | 50.1 | 54.7 | 94.5 | 96.4 | 98.0 | 11 |

Each bench's time and peak memory, one run on this machine, are given below.
Times are wall-clock with other runs beside it; memory is the largest
resident size of one ngspice run (`/usr/bin/time -v`, or ngspice's own
program size where noted).

| Bench      | One run               | Peak memory          | Measured by                                                              |
|------------|-----------------------|----------------------|--------------------------------------------------------------------------|
| evaluate   | 16.7 min              | 2.0 GB               | `python3 tools/run_bench.py bench/evaluate.sp --corner tt --seed 1`, driver of this commit, header before its last change |
| energy     | about 18 min          | 2.0 GB and 1.8 GB at once | its two simulations run side by side: the evaluate deck, and the sequencer alone in 17.7 min (tt, seed 1, 10 ns step) |
| powerdown  | 13.5 min              | 3.4 GB               | `python3 tools/run_bench.py bench/powerdown.sp --corner ff_hot --seed 1`  |
| stability  | about 3 min (three simulations of 0.7 to 1 min) | 1.4 GB | signoff sim, tt, 5 ns step                              |
| ramp       | 1.3 to 1.5 min        | 1.3 GB (program size)| signoff sim at ff_hot                                                    |
| abort      | 5 min                 | 1.5 GB (program size)| signoff sim at ff_hot                                                    |
| core_leak  | 19 s                  | 1.9 GB (program size)| `python3 tools/run_bench.py bench/core_leak.sp --corner ff_hot --seed 1`  |
| ramp_loop  | about 4 min           | not measured         | first-cut figure                                                         |
| puf_array configuration | 5.7 min in all | 1.6 GB          | `/usr/bin/time -v signoff run signoff/puf_array.toml -j 2`               |

The minutes set in signoff/isaprint.toml are 40 for evaluate, 60 for energy
and powerdown, 30 for stability, 20 for abort and 10 for the others. With
eight runs at once, the largest set that `signoff run` can start together
(powerdown, energy's two simulations and five evaluate runs) comes to about
17 GB by the table above. The CI run named above took 48.5 minutes on 8
cores. The memory in use on the machine, read once a minute during it
(`free -m`), peaked at 23.1 GB, above the 20 GB budget: the two energy
samples ran four simulations (7.5 GB) beside powerdown and the evaluate
runs. No run was killed. A lower `-j` for `signoff run` has not been tried.

## 3 Sign-off

The project needs the `signoff` command (installed on the project's machines
under /opt/signoff), which runs the benches at the locked corners and holds
every figure to the limits in signoff/isaprint.limits.toml. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed, with its reason, in signoff/pending.

## 4 Use

The commands below build, run and test the macro. Each installs the Python
packages it needs (requirements.txt). ngspice 45, Icarus Verilog, Yosys and
the sky130A kit under $PDK_ROOT are taken from the machine.

| Command            | Does                                                                        |
|--------------------|-----------------------------------------------------------------------------|
| `make`             | builds the d_cosim sequencer, the mapped sequencer netlist and the generated netlists |
| `make fingerprint` | one evaluation at tt, seed 1: the 16 rows in hex, ramp and readout times    |
| `make test`        | pytest, then `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make layout`      | draws the array into build/gds/puf_array.gds and its picture into doc/       |
| `make crossings`   | the shortest benches once at the crossings of the ranges, seed 1            |
| `make montecarlo`  | the array's power-up for seeds 1 to 16 at the five corners                  |
| `make tables`      | gm/ID tables of the kit's devices into doc/tables/                           |

The test command of the project is `make test`, which .ci/run calls.

## 5 Files

| Folder   | Content                                                      |
|----------|--------------------------------------------------------------|
| spice/   | one block a file, and isaprint_core with its wire loads     |
| rtl/     | the sequencer                                                |
| bench/   | sign-off benches, their measurement scripts, unit benches    |
| layout/  | the array's gdstk script and its picture's generator         |
| flow/    | the Yosys script that maps the sequencer to kit cells        |
| signoff/ | configuration, the copied limits and the pending list        |
| tools/   | generators, the hand runner, crossings, Monte Carlo, gm/ID tables |
| tests/   | pytest for the measurement and generator code; cases/, faults/ |
| doc/     | design review, design failures, device tables, layout picture |
