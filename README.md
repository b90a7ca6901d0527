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

The rows below were run on the schematic netlists by `signoff sim
signoff/isaprint.toml ramp stability abort --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 2` at the commit that brought
this table. Sample n runs with mismatch seed n, so each cell is the worse of
seeds 1 and 2. The rows of the evaluate, energy, powerdown, core_leak and
ramp_loop benches were not run again by hand after the ramp driver and the
header changed: the `signoff run` of CI is their run, and figures from
earlier designs are removed here.

TABLE_RAMP

The drawn array (doc/puf_array_layout.png, made by layout/puf_array_png.py)
is 93.6 um by 67.1 um with its ring of dummy cells, 6,281 um2 as signoff
reports it (puf_array.area_um2), or 5.11 um by 3.64 um a cell. The test chip
of the power-up control thesis (Power-up control techniques for reproducible
SRAM PUFs, section 4.1) gives 17,181 um2 for its 256-bit array with readout
and power gates in 180 nm, of which the power control takes 2,158 um2. Its
own sign-off, `signoff run signoff/puf_array.toml -j 2`, ended SIGNOFF PASS:
no DRC error in KLayout or Magic, LVS matched 1,536 devices and 50 ports, and
its one row, the ones fraction of one power-up of the extracted array on a
4 us ramp through 1 kohm, read 49.6 and 60.2 % at tt, 51.6 and 60.2 % at
ss_cold and 47.3 and 60.9 % at ff_hot (seeds 1 and 2). The benches of the
macro still simulate the schematic array (pending item layout_in_macro).

TABLE_CROSS

TABLE_MC

TABLE_TIME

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
