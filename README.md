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

RESULTS_TABLE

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
