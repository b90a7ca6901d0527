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
In ARM the gates are preset to a replica of one unit's conduction level with
VVDD clamped, and START releases the clamp and the preset together. After the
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

Every figure below is from `signoff sim signoff/isaprint.toml BENCH --corner
CORNER --samples 2` on the schematic netlists, one command per bench and
corner, run on 2026-12-23 at the commit that brought this table. Sample n
runs with mismatch seed n, so each cell is the worse of seeds 1 and 2. The
row powerdown_current and ramp_loop_stability run without samples; their
figure is the run at the row's corner. A full `signoff run` is what CI makes.

| Row (bench.figure)                     | Limit          | tt      | ss_cold | ff_hot  | sf_cold | fs_hot  |
|----------------------------------------|----------------|---------|---------|---------|---------|---------|
| function_typical, function_every_corner (evaluate.bits_correct) | 256 bits | 256 | 256 | 256 | 256 | 256 |
| ones_fraction (evaluate.ones_pct, %)   | 35 to 65       | 43.8    | 44.1    | 44.1    | 43.8    | 45.7    |
| readout_time (evaluate.readout_us)     | at most 8 us   | 7.075   | 7.075   | 7.075   | 7.075   | 7.075   |
| ramp_time_slowest (evaluate.ramp_us)   | 3.2 to 4.8 us  | 3.86    | 4.12    | 3.62    | 3.59    | 4.23    |
| ramp_time_fastest (ramp.ramp_us)       | 0.2 to 0.3 us  | 0.227   | 0.271   | 0.278   | 0.227   | 0.294   |
| keep_typical (stability.keep_pct, %)   | at least 85    | 100     | 98.0    | 96.9    | 92.2    | 89.5    |
| powerdown_current (powerdown.idd_na)   | at most 500 nA | 4.7 (not the row's corner) | | 37.0 | | |
| energy (energy.energy_nj)              | at most 5 nJ   | 0.626   |         |         |         |         |
| ramp_loop_stability (ramp_loop.phase_margin_deg) | at least 45 | 121.7 | | | | |
| vvdd_at_fullon (evaluate.vvdd_fullon_pct, %) | at least 70 | 99.89 | 99.98 | 99.85 | 99.97 | 99.97 |
| vvdd_above_vss (evaluate.vvdd_low_margin_mv) | at least 0 | 63.4 | 75.4 | 51.5 | 73.9 | 62.5 |
| vvdd_held_in_arm (evaluate.vvdd_arm_margin_mv) | at least 0 | 92.4 | 94.0 | 84.5 | 93.7 | 87.6 |
| vvdd_below_vdd (evaluate.vvdd_high_margin_mv) | at least 0 | 98.4 | 99.0 | 97.8 | 98.8 | 98.7 |

Runs made with the earlier ramp driver, whose preset used a level shift:
powerdown at tt and ff_hot, and evaluate at ss_cold in its first form, which
missed vvdd_above_vss (design failures, the entry on the replica chain).
With the present driver, the `signoff run` of CI (`.ci/run` in a clean
clone of commit 36eb551) read powerdown_current 37.0 nA at ff_hot; the tt
figure was not run again. The power-down figure comes from the transistor
models at 85 C, as the row says. The kit's Liberty at ff_100C_1v95 puts the
sequencer's cells alone near 1.2 uA (design review of the plan, finding
R13); that figure is the plan's and was not run here.

The rows of the model, the logic benches, the sequencer's flow and the
layout are not built; signoff/pending lists them with their reasons. The
array is the schematic one, not an extracted layout.

At k = 15 VVDD steps by about 0.24 V (tt) to 0.30 V (ff_hot) within 20 ns
of START before the Miller ramp takes over: the preset puts every unit at
the replica's current, 16 times what the ramp needs. These figures, and
0.19 V and 0.29 V for the earlier preset with a level shift under the
replica, come from a copy of bench/ramp.sp set to k = 15 and run by
`python3 tools/run_bench.py` at tt and ff_hot, seed 1; that copy is not
committed. No row limits this step yet.

The evaluate run at tt with seed 1 read the rows below. `make fingerprint`
makes this evaluation through the hand runner; its rows were not compared
with these.

```
row  0: 2B7E   row  4: 55AF   row  8: 224D   row 12: F06A
row  1: 28F2   row  5: 0B81   row  9: 510F   row 13: 2AF7
row  2: C521   row  6: F6F0   row 10: FB4D   row 14: EB5A
row  3: 4233   row  7: 9424   row 11: 293A   row 15: 0DBA
```

Measured time of one run of each bench on this machine, with up to 8 runs
at once: evaluate 13 to 19 min, powerdown 25 to 31 min, energy 30 to 36 min
(two simulations one after the other), stability about 4 min (two
simulations), ramp about 1 min and ramp_loop about 4 min. The minutes set
in signoff/isaprint.toml are 40, 60, 60, 20, 10 and 10.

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
| `make tables`      | gm/ID tables of the kit's devices into doc/tables/                           |

The test command of the project is `make test`, which .ci/run calls.

## 5 Files

| Folder   | Content                                                      |
|----------|--------------------------------------------------------------|
| spice/   | one block a file, and isaprint_core with its wire loads     |
| rtl/     | the sequencer                                                |
| bench/   | sign-off benches, their measurement scripts, unit benches    |
| flow/    | the Yosys script that maps the sequencer to kit cells        |
| signoff/ | configuration, the copied limits and the pending list        |
| tools/   | generators, the hand runner and the gm/ID tables             |
| tests/   | pytest for the measurement and generator code; cases/, faults/ |
| doc/     | design review, design failures, device tables                |
