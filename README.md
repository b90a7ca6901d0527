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
(rtl/isaprint_seq.sv) runs the evaluation from the 20 MHz clock. Its wait
from START to FULLON is 5 (k + 1) + 4 cycles, 84 at k = 15 where the plan
budgeted 80. The purge in OFF lasts 8 cycles, so one evaluation at k = 15
takes 142 cycles (7.1 us) from EN rising on a purged array to DONE and 148
cycles (7.4 us) from EN raised with the reset's release, as at a wake-up,
against the 8 us limit, as the sequencer's testbench counts it. On DONE the
core returns to OFF while DONE and the last outputs hold, and the
sequencer's clock is gated until EN falls.

```
 IREF 1uA --> ramp_bias --IRAMP--> ramp_driver --VG--> header (1+1+2+4+8 units, C_M each) --VVDD--+
                                       ^               ^   ^   ^                                |
                                 PRESET START       T[3:0] FULLON PD CLAMP                       v
 CLK, RST_N, EN, TRIM, VOTES --> sequencer --A[3:0] WLEN PURGE--> row_decoder + wl_driver --WL[15:0]--> puf_array 16x16
        ^                            |                                                                  | BL/BLB[15:0]
        +---- D[15:0] <- sense_amp x16 <-SAE-- sequencer --PREB BLHOLD--> precharge x16 <---------------+
 DOUT[15:0] DMASK[15:0] ROW[3:0] VALID DONE <-- sequencer
```

The header has a CLAMP input of its own, so the clamp stays on through ARM
while PD is already low. CLAMP switches a weak clamp (about 0.14 mA) at
once, and the strong 12 um clamp only while PD is low (ARM) or once VG is up
and VVDD low. At OFF entry the gates then rise through their current-limited
pull-ups while the weak clamp sinks the Miller current, and the strong clamp
never meets a conducting header. The header passes the strong clamp's gate
(SG) to the row decoder, whose purge raises the word lines only once SG is
high, in four groups of four about 2.8 ns apart at tt, so the cells never
run VVDD into the held bit lines and the word lines' charge is spread over
four edges. The strong clamp is on 64 to 120 ns after OFF entry and the
last word lines 70 to 138 ns (the purge bench, five corners, seed 1), so
the sequencer holds OFF for 8 cycles (400 ns), and the array's nodes are
within 0.011 mV of each other at the end of it.

With VOTES[1:0] above 0 the sequencer takes a temporal majority vote. For
each row it runs N = 3, 5 or 7 complete power-ups (OFF with its purge, ARM,
RAMP, FULLON), reads that row alone after each, and counts the ones of each
column in 16 three-bit counters. After the N-th read DOUT is the majority,
DMASK marks the columns whose reads were not all equal, and VALID is high
for one cycle. A power-up takes 27 cycles at k = 0 and 102 at k = 15, so a
fingerprint at N = 7 takes 151 us and 571 us. TRIM and VOTES are taken once,
on the first exit from OFF after EN rises, and EN low resets the row, the
vote count and the counters. With VOTES at 0 the outputs carry the same
bits, rows and order as one unvoted evaluation. Four clock gates
(sky130_fd_sc_hd__dlclkp) give each register group only the edges that can
change it: the main group stops after DONE, the trim register takes one
edge, the vote counters the read edges of a voted run, and DOUT, DMASK and
ROW the edge that takes a row's result.

The cell model (model/) reads its inputs from the benches' own netlist.
Each array device is mapped to its cell and role by its nets in Magic's
extraction, and its drawn threshold shift is read at the end of the
transistor ramp's own deck, under the run's header, seed and ngspice
start-up file. One cell, driven by the VVDD waveform of that ramp at the
corner and code, gives each device's weight on the power-up, the cell's
regeneration time, and, at the VVDD where it parts, the gate-referred noise
of PL and NL from .noise (flicker included). For cell i at code k:

    V_os,i   = sum_j s_j dVth_ij - flip point
    sigma^2  = 2 sum_j s_j^2 integral S_j(f) |H(f)|^2 df       j = PL, NL
    |H(f)|^2 = (2 pi f T)^2 / (1 + (2 pi f T)^2) / (1 + (2 pi f tau)^2)^2
    p_i      = Phi(-|V_os,i| / sigma),   HD = mean 2 p_i (1 - p_i)

tau is the regeneration time and T the time the cell has conducted when it
parts. Noise slower than T is taken as the same at every wake-up, because
the traps behind flicker noise settle in the long OFF time. The figures are
simulated at k = 0 and k = 15 and taken for the codes between by (k + 1).
The production trim picks, once per die at tt, the code with the fewest
bits whose p exceeds 1 %, ties to the lower HD, and the die keeps that code
at every corner, where the model bench simulates the chosen code itself.
The datasheet (doc/datasheet.rst) gives the macro's characteristics, its
trim and its curves.

## 2 Results

The datasheet (doc/datasheet.rst) gives the macro's characteristics with
their sources and runs, its operation and trim, and its curves.

The rows below come from CI's run, `HOME=$(mktemp -d) bash .ci/run` in a
clean clone of commit 2b51c8b: every bench on Magic's extraction of the
drawn array (capacitance only) and the schematics of the other blocks, at
the five locked corners, seeds 1 and 2 where the row has samples. Each line
is signoff's own text: the worst value, where it was, and the range over
every run. Figures of earlier designs are removed from this README.

| Row | Verdict | Worst value, limit and where; range over every run |
|---|---|---|
| ones_fraction | met | 48.4375 % (at least 35, at most 65) at sf_cold sample 1; 10 values from 48.438 to 50.781 |
| keep_typical | met | 94.9219 % (at least 85) at fs_hot sample 1; 10 values from 94.922 to 100 |
| hd_after_trim | met | 2.24631 % (at most 5) at ff_hot sample 1; 10 values from 1.5777 to 2.2463 |
| readout_time | met | 7.37517 us (at most 8) at ff_hot sample 1; 10 values from 7.3751 to 7.3752 |
| powerdown_current | met | 87.0654 nA (at most 500) at ff_hot |
| energy | met | 0.358996 nJ (at most 5) at tt sample 1; 2 values from 0.35829 to 0.359 |
| model_agreement | met | 98.8281 % (at least 95) at tt sample 1; 2 values from 98.828 to 99.219 |
| ramp_time_slowest | met | 3.50388 us (at least 3.2, at most 4.8) at sf_cold sample 1; 10 values from 3.5039 to 4.45 |
| ramp_time_fastest | met | 0.2278 us (at least 0.2, at most 0.3) at sf_cold sample 1; 10 values from 0.2278 to 0.27209 |
| function_typical | met | 256 bits (at least 256) at tt sample 1; 2 values from 256 to 256 |
| function_every_corner | met | 256 bits (at least 256) at tt sample 1; 10 values from 256 to 256 |
| ramp_loop_stability | met | 95.4485 deg (at least 45) at tt; 5 values from 95.448 to 101.56 |
| logic_bench | met | 0 (at most 0) at tt |
| logic_reset | met | 0 (at most 0) at tt |
| flow_setup_slack | met | 36.2966 ns (at least 0) at tt |
| flow_hold_slack | met | 0.1574 ns (at least 0) at tt |
| flow_violations | met | 0 (at most 0) at tt |
| voted_fingerprint_energy | met | 21.9106 nJ (at most 35) at tt |
| vvdd_at_fullon | met | 96.028 % (at least 70) at fs_hot sample 2; 10 values from 96.028 to 99.985 |
| vvdd_above_vss | met | 80.5646 mV (at least 0) at ff_hot sample 1; 10 values from 80.565 to 88.751 |
| vvdd_held_in_arm | met | 96.8928 mV (at least 0) at fs_hot sample 1; 10 values from 96.893 to 98.446 |
| vvdd_below_vdd | met | 81.9452 mV (at least 0) at fs_hot sample 1; 10 values from 81.945 to 95.12 |
| ramp_time_fastest_typical | met | 0.236116 us (at least 0.2, at most 0.3) at tt sample 1; 2 values from 0.23612 to 0.24183 |
| split_slope_fastest | met | 0.809763 (at least 0.67, at most 1.5) at fs_hot sample 2; 10 values from 0.80976 to 1.0315 |
| split_slope_slowest | met | 0.964253 (at least 0.67, at most 1.5) at ss_cold sample 2; 10 values from 0.96425 to 1.0784 |
| preset_error_fastest | met | 170.424 mV (at least -25, at most 250) at ff_hot sample 2; 10 values from 134.38 to 170.42 |
| preset_error_slowest | met | -8.891 mV (at least -25, at most 50) at fs_hot sample 1; 10 values from -8.891 to 1.9454 |
| preset_settled_fastest | met | 0.323207 mV (at most 5) at ss_cold sample 2; 10 values from 0.2554 to 0.32321 |
| preset_settled_slowest | met | 0.3541 mV (at most 5) at ss_cold sample 2; 10 values from 0.1625 to 0.3541 |
| ramp_time_middle | met | 0.497707 (at least 0.45, at most 0.55) at ss_cold sample 2; 10 values from 0.49771 to 0.50064 |
| fullon_above_vss | met | 1597.21 mV (at least 0) at sf_cold sample 2; 10 values from 1597.2 to 1992.2 |
| fullon_below_vdd | met | 98.1533 mV (at least 0) at ss_cold sample 1; 10 values from 98.153 to 100.08 |
| abort_vvdd_back | met | 38.7132 ns (at most 100) at ss_cold sample 1; 10 values from 21.679 to 38.713 |
| abort_above_vss | met | 99.9829 mV (at least 0) at fs_hot sample 1; 10 values from 99.983 to 100.01 |
| abort_below_vdd | met | 720.12 mV (at least 0) at sf_cold sample 1; 10 values from 720.12 to 1085.1 |
| core_powerdown_current | met | 10.1692 nA (at most 300) at ff_hot |
| off_entry_peak_current | met | 1.13375 mA (at most 2) at tt sample 1; 2 values from 1.1094 to 1.1338 |
| idle_current_after_done | met | 754.425 nA (at most 1000) at ff_hot |
| voted_row | met | 16 bits (at least 16) at tt sample 1; 2 values from 16 to 16 |
| purge_residual | met | 0.010371 mV (at most 0.1) at sf_cold; 5 values from 0.0027873 to 0.010371 |
| hd_voted | met | 1.23111 % (at most 2) at ff_hot sample 2; 10 values from 0.79369 to 1.2311 |
| hd_masked | met | 0.0596234 % (at most 0.1) at ff_hot sample 1; 10 values from 0.036673 to 0.059623 |
| masked_share | met | 5.35953 % (at most 10) at ff_hot sample 1; 10 values from 3.7588 to 5.3595 |
| hd_across_temperature | met | 0.0277202 % (at most 1) at ff_hot sample 1; 10 values from 0.0012251 to 0.02772 |
| agreement_every_corner | met | 98.0469 % (at least 95) at sf_cold sample 2; 10 values from 98.047 to 99.609 |

That run ended SIGNOFF PASS for isaprint, 45 of 45 spec items met, among
them the project's rows, and SIGNOFF PASS for puf_array. The stretch row
hd_after_trim_stretch (at most 2 %, model) was printed as missed at ff_hot
and ss_cold, seed 1, and gates nothing. The loop deck read 95.4 deg at tt,
96.3 at ss_cold, 98.4 at ff_hot, 101.6 at sf_cold and 95.6 at fs_hot, with
every cell held latched at DC (cell r00c00, which the deck prints, at VVDD
at every corner; design failures list). The logic and flow rows run at one
corner: the sequencer's testbench checks every output after every edge over
its directed cases, its voted cases and 400 seeded random evaluations, and
the stock OpenROAD flow (sky130hd, slow and fast Liberty, 5 % derate) places
and routes the sequencer. All five planted faults of isaprint were caught
(the RAMP wait one cycle long, 2,513,107 failures in the logic bench; the
majority taken at a count of N / 2, 495,362; core power-down 1187.51 nA;
IRAMP open, ramp time 0.033 us; a long gate in the drawn cell, model
agreement 67.6 and 69.1 %), and the layout fault of puf_array.
signoff/puf_array.toml is in the same run (see below). The power-down
figure comes from the transistor models at 85 C, as the row says; the kit's
Liberty at ff_100C_1v95 puts the sequencer's cells alone near 1.2 uA
(design review of the plan, finding R13), a figure of the plan that was not
run here.

readout_time is measured from the worst start: the evaluate deck raises EN
with the reset's release, as at a wake-up, and reads out in 7.375 us at
k = 15 at every corner. The logic bench counts 148 cycles from a wake-up,
142 from EN raised 100 ns after EN fell at DONE and 146 after an abort,
against the 150 cycles of 7.5 us.

The drawn array (doc/puf_array_layout.png, made by layout/puf_array_png.py)
is 138.9 um by 67.1 um with its ring of dummy cells, 9,326 um2 as signoff
reports it (puf_array.area_um2, `signoff run signoff/puf_array.toml --only
drawn`), or 7.63 um by 3.64 um a cell, whose pull-downs are 2.1 um wide. The
test chip of the power-up control thesis (Power-up control techniques for
reproducible SRAM PUFs, section 4.1) gives 17,181 um2 for its 256-bit array
with readout and power gates in 180 nm, of which the power control takes
2,158 um2. In CI's run named above, `signoff run -j 1 signoff/puf_array.toml`
ended SIGNOFF PASS: no DRC error in KLayout or Magic, LVS matched (1,536
devices, 50 ports), extraction (1,737 fF of wiring), its ones-fraction row
49.6 to 51.2 % at tt, ss_cold and ff_hot (seeds 1 and 2), and the
ring-column layout fault caught by LVS.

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
every crossing. The stability rows were run again on the 1 ns step of the
power-up (`python3 tools/crossings.py --benches stability`, seed 1, with the
two-step OFF-entry clamp in the header): the same three ramp-time figures
missed, and each figure moved by at most one in its last printed digit; the table
gives that run's stability figures. The ramp and evaluate rows come from
`python3 tools/crossings.py --benches ramp,evaluate` (seed 1) on the tree
where the purge waits for the strong clamp and the sequencer holds OFF 23
cycles; that run's evaluate deck had a 2 ns maximum step, which the deck no
longer keeps (step check below). Its last line: `crossings: 2 figures
missed, 0 runs failed`, the two k = 0 ramp times already listed.

| crossing | figure | value | limit | verdict |
|---|---|---|---|---|
| ss_cold_1v98 | ramp.ramp_us | 0.2855 | 0.2 to 0.3 | met |
| ss_cold_1v98 | ramp.slope_ratio | 0.9594 | 0.67 to 1.5 | met |
| ss_cold_1v98 | stability.ramp_us | 4.706 | 3.2 to 4.8 | met |
| ss_cold_1v98 | stability.slope_ratio | 0.9532 | 0.67 to 1.5 | met |
| ss_cold_1v98 | stability.t7_over_t15 | 0.5037 | 0.45 to 0.55 | met |
| ss_cold_1v98 | evaluate.ones_pct | 47.66 | 35 to 65 | met |
| ss_cold_1v98 | evaluate.bits_correct | 256 | 256 to  | met |
| ss_cold_1v98 | evaluate.readout_us | 7.075 |  to 8 | met |
| ss_cold_1v98 | evaluate.vvdd_fullon_pct | 88.99 | 70 to  | met |
| ss_cold_1v98 | evaluate.vvdd_low_margin_mv | 84.96 | 0 to  | met |
| ss_cold_1v98 | evaluate.vvdd_high_margin_mv | 93.75 | 0 to  | met |
| ff_hot_1v62 | ramp.ramp_us | 0.2123 | 0.2 to 0.3 | met |
| ff_hot_1v62 | ramp.slope_ratio | 0.8884 | 0.67 to 1.5 | met |
| ff_hot_1v62 | stability.ramp_us | 3.112 | 3.2 to 4.8 | missed |
| ff_hot_1v62 | stability.slope_ratio | 1.019 | 0.67 to 1.5 | met |
| ff_hot_1v62 | stability.t7_over_t15 | 0.5 | 0.45 to 0.55 | met |
| ff_hot_1v62 | evaluate.ones_pct | 50 | 35 to 65 | met |
| ff_hot_1v62 | evaluate.bits_correct | 256 | 256 to  | met |
| ff_hot_1v62 | evaluate.readout_us | 7.075 |  to 8 | met |
| ff_hot_1v62 | evaluate.vvdd_fullon_pct | 99.95 | 70 to  | met |
| ff_hot_1v62 | evaluate.vvdd_low_margin_mv | 85.07 | 0 to  | met |
| ff_hot_1v62 | evaluate.vvdd_high_margin_mv | 89.09 | 0 to  | met |
| ff_hot_cap_high | ramp.ramp_us | 0.311 | 0.2 to 0.3 | missed |
| ff_hot_cap_high | ramp.slope_ratio | 0.8593 | 0.67 to 1.5 | met |
| ff_hot_cap_high | stability.ramp_us | 4.875 | 3.2 to 4.8 | missed |
| ff_hot_cap_high | stability.slope_ratio | 1.087 | 0.67 to 1.5 | met |
| ff_hot_cap_high | stability.t7_over_t15 | 0.4986 | 0.45 to 0.55 | met |
| ff_hot_cap_high | evaluate.ones_pct | 49.22 | 35 to 65 | met |
| ff_hot_cap_high | evaluate.bits_correct | 256 | 256 to  | met |
| ff_hot_cap_high | evaluate.readout_us | 7.075 |  to 8 | met |
| ff_hot_cap_high | evaluate.vvdd_fullon_pct | 88.82 | 70 to  | met |
| ff_hot_cap_high | evaluate.vvdd_low_margin_mv | 80.45 | 0 to  | met |
| ff_hot_cap_high | evaluate.vvdd_high_margin_mv | 87.23 | 0 to  | met |
| ss_cold_cap_low | ramp.ramp_us | 0.197 | 0.2 to 0.3 | missed |
| ss_cold_cap_low | ramp.slope_ratio | 1.016 | 0.67 to 1.5 | met |
| ss_cold_cap_low | stability.ramp_us | 3.002 | 3.2 to 4.8 | missed |
| ss_cold_cap_low | stability.slope_ratio | 0.9582 | 0.67 to 1.5 | met |
| ss_cold_cap_low | stability.t7_over_t15 | 0.4982 | 0.45 to 0.55 | met |
| ss_cold_cap_low | evaluate.ones_pct | 47.66 | 35 to 65 | met |
| ss_cold_cap_low | evaluate.bits_correct | 256 | 256 to  | met |
| ss_cold_cap_low | evaluate.readout_us | 7.075 |  to 8 | met |
| ss_cold_cap_low | evaluate.vvdd_fullon_pct | 100 | 70 to  | met |
| ss_cold_cap_low | evaluate.vvdd_low_margin_mv | 88.45 | 0 to  | met |
| ss_cold_cap_low | evaluate.vvdd_high_margin_mv | 95.14 | 0 to  | met |

The first run's last line: `crossings: 5 figures missed, 0 runs failed`.

`make montecarlo` (tools/montecarlo.py, k = 15, Magic's extraction of the
array with its coupling capacitors, the stability deck on its 1 ns step, at
the commit that brought this text) powered the array up for seeds 1 to 16 at
the five corners, five runs at once. keep_pct compares each seed with the
same seed at tt. Every seed kept at least 94.5 % of its cells at every
corner. On the 5 ns step of commit 8bd542f the least keep_pct was 88.7 % at
ss_cold and 90.6 % at sf_cold; the cells that the step decided are gone.

| corner | ones_pct least | mean | greatest | keep_pct least | mean | greatest | worst seed (keep) |
|---|---|---|---|---|---|---|---|
| tt | 44.9 | 50.1 | 54.3 | 100.0 | 100.0 | 100.0 | 1 |
| ss_cold | 44.9 | 50.0 | 53.9 | 97.7 | 98.7 | 100.0 | 10 |
| ff_hot | 44.1 | 50.0 | 54.7 | 95.7 | 97.8 | 99.2 | 11 |
| sf_cold | 44.5 | 50.3 | 54.7 | 98.0 | 99.1 | 100.0 | 1 |
| fs_hot | 44.5 | 50.1 | 54.7 | 94.5 | 96.4 | 98.0 | 11 |

The same run printed the statistics of the 16 dies below. The inter-die HD
is over the 120 seed pairs, the ones share of a bit is each of the 256
positions' share of ones over the 16 seeds, and each correlation is over
the 3,840 pairs of adjacent bits, beside the 95 % bound for no correlation
at that count (1.96 / sqrt(3840)).

| corner | inter-die HD % least | mean | greatest | ones share of a bit % least | greatest | horizontal correlation | vertical correlation | 95 % bound |
|---|---|---|---|---|---|---|---|---|
| tt | 40.6 | 49.8 | 57.0 | 12.5 | 81.2 | -0.017 | +0.030 | 0.032 |
| ss_cold | 41.8 | 49.9 | 55.9 | 12.5 | 81.2 | -0.019 | +0.036 | 0.032 |
| ff_hot | 41.0 | 49.7 | 58.2 | 12.5 | 81.2 | -0.031 | +0.028 | 0.032 |
| sf_cold | 40.6 | 49.7 | 57.4 | 12.5 | 81.2 | -0.015 | +0.037 | 0.032 |
| fs_hot | 40.6 | 49.8 | 58.2 | 12.5 | 81.2 | -0.029 | +0.020 | 0.032 |

The vertical correlation exceeds its bound at ss_cold and sf_cold, by about
0.005 (2.2 and 2.3 standard deviations), and is positive at every corner,
while the horizontal one stays within its bound and is negative. The
vertical neighbours are the more strongly coupled (Q to Q 22.5 and 9.8 aF to
the rows above and below, against 11.9 and 6.7 aF to the columns), and the
cold corners are where the cells dwell longest near their trip point, so
the coupling of facing nodes is the likely cause. A correlation of +0.037
moves the chance that two vertical neighbours are equal from 50 % to about
51.8 %. The layout repair (a static line between the facing nodes of
vertically adjacent cells) has not been made, and the figure is listed in
signoff/pending. The extreme ones shares (12.5 and 81.2 %, 2 and 13 of 16)
show no bit aliasing beyond chance: with 16 fair draws, 256 positions are
expected to hold about 0.5 positions with 2 ones or fewer and 2.7 with 13 or
more.

The power-up's time step was checked by `make step-check` (tools/step_check.py,
seed 1, the stability deck at k = 15 on its 1 ns maximum step and on 0.5 ns).
Halving the step changed no cell at any of the five corners. A copy of the
deck on the former 5 ns step differed from 1 ns in 26 cells at ss_cold and
in none at tt, and 2 ns in 3 cells at ss_cold.

The evaluate and ramp decks were run the same way at the five corners, seed
1, with the purge waiting for the strong clamp (`python3 tools/step_check.py
--deck bench/evaluate.sp --jobs 8`, and `--deck bench/ramp.sp`). The
evaluate deck read every bit equal to its cell (bits_correct 256) in every
run. Its ones fraction on 10 ns against 5 ns: 49.22 against 48.44 % at tt,
48.83 and 48.83 at ss_cold, 49.61 and 49.22 at ff_hot, 49.22 and 47.66 at
sf_cold, 49.22 and 49.22 at fs_hot, with 4, 6, 1, 4 and 0 cells that differ.
sf_cold moves by 1.56 points, over the one point that lets a counted deck
keep its step. The same deck on a 2 ns maximum step against 1 ns gave
48.83 and 49.22, 47.66 and 47.66, 49.22 and 50.00, 49.61 and 48.44, 49.22
and 49.22 % (3, 2, 2, 7 and 0 cells), so sf_cold still moves by 1.17
points. At sf_cold the runs on 10, 5, 2 and 1 ns differ among themselves
only in the same 9 cells, and in no order with the step (10 against 1 ns: 6
cells; 5 against 1 ns: 2; 2 against 1 ns: 7), so a shorter step does not
settle them. A third attempt ran a copy of the deck with EN raised at the
reset's release and `.tran 10n 9.1u 0 1n` at sf_cold (`python3
tools/step_check.py --deck COPY --corners sf_cold`, seed 1): on 1 ns
against 0.5 ns it read 48.05 against 49.61 % with 4 cells apart (r00c15
r06c11 r09c07 r12c02) and every bit read equal to its cell. The stability
deck settles at 1 ns, so the likely cause is the d_cosim sequencer's
events, which set breakpoints and steps of their own. The deck keeps 10
ns, and the sf_cold figure is listed in signoff/pending with its three
attempts.

At k = 0 the array's power-up on the stability deck (`python3
tools/step_check.py --code 0 --step 1e-9`, then `--step 0.5e-9` and `--step
0.25e-9`, seed 1) changed between 1 and 0.5 ns in 1, 27, 0, 22 and 0 cells
at tt, ss_cold, ff_hot, sf_cold and fs_hot, between 0.5 and 0.25 ns in 0,
3, 0, 1 and 0, and between 0.25 and 0.125 ns in none. VVDD rises about 7
V/us at k = 0 where the cells part, so that power-up settles only at
0.25 ns. The voted_row bench runs at k = 0 on a 1 ns step and compares DOUT
and DMASK with the three power-ups' own cell states, which no step decides
for the row, and the purge bench's reference power-up needs full-rail
values only. The ramp deck (k = 0, 0.5 ns against 0.25 ns) prints no
cell states; its split figures moved by at most 0.0005 in slope ratio and
0.03 mV in the first and median parting VVDD at every corner.

The model's inputs were run at the same commit, seed 1. `make draw-check`
printed six devices' drawn shifts equal to their printed digits in the
model's deck, the stability deck and the evaluate deck (for example X1315,
PL of r00c00, -10.9055 mV; X0, NR of r03c04, -19.9083 mV). `make
sensitivities CORNER=tt` printed the weights below, in units of PL's own;
the right-hand devices carry the opposite signs.

| corner | code | weights | PL | NL | AL | split VVDD V |
|---|---|---|---|---|---|---|
| tt | 0 | power-up | +1.000 | +0.092 | +0.000 | 0.921 |
| tt | 0 | static (V per V) | +0.335 | +0.608 | 0 | 0.921 |
| tt | 15 | power-up | +1.000 | +0.113 | +0.000 | 0.655 |
| tt | 15 | static (V per V) | +0.344 | +0.588 | 0 | 0.655 |

`make sign-agreement` (k = 15) gave the share of cells whose offset's sign
is their state in the stability deck's power-up at the same corner. The
first run started while the header's OFF-entry devices were being added,
which leaves the array, the ramp and the power-up window as they are; its
repeat on the tree with the finished header (`make sign-agreement`, seed 1)
printed the same figures at all five corners, given below.

| corner | power-up weights % | static weights % | pull-ups alone % | s_NL |
|---|---|---|---|---|
| tt | 99.2 | 80.1 | 96.9 | +0.113 |
| ss_cold | 99.2 | 77.3 | 98.8 | +0.043 |
| ff_hot | 98.4 | 86.3 | 93.8 | +0.235 |
| sf_cold | 98.4 | 81.2 | 94.9 | +0.161 |
| fs_hot | 98.4 | 87.1 | 91.8 | +0.291 |

The review's figures at tt were 99.2 % (one cell on the array's own VVDD),
83.6 % (static) and 96.9 % (pull-ups alone).

The cell model's rows come from `signoff sim signoff/isaprint.toml model
--corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 2` and `signoff sim
signoff/isaprint.toml agreement --corner tt --samples 2` (seeds 1 and 2) on
the tree that brought this text; CI's run named above printed the same
range, 1.5777 to 2.2463 %. CI's run on 9df6dc4 printed 1.597 to
2.2627 % with the same codes: there the conduction time T started where
VVDD crossed 10 % of the highest point of a ramp waveform that stops at 85 %
of VDD, 8.5 % of VDD, and from 10 % of VDD HD moves by at most 0.033 points
(design failures list). The trim picks its code at tt and the die
keeps it at every corner.

| corner | seed | code | HD after trim % | unstable bits | sigma mV | HD at tt % |
|---|---|---|---|---|---|---|
| tt | 1 | 1 | 1.655 | 19 | 1.028 | 1.655 |
| tt | 2 | 15 | 1.783 | 20 | 1.035 | 1.783 |
| ss_cold | 1 | 1 | 2.111 | 25 | 1.186 | 1.655 |
| ss_cold | 2 | 15 | 1.746 | 17 | 1.097 | 1.783 |
| ff_hot | 1 | 1 | 2.246 | 21 | 1.056 | 1.655 |
| ff_hot | 2 | 15 | 1.839 | 15 | 0.960 | 1.783 |
| sf_cold | 1 | 1 | 1.684 | 21 | 0.944 | 1.655 |
| sf_cold | 2 | 15 | 1.783 | 19 | 0.961 | 1.783 |
| fs_hot | 1 | 1 | 1.578 | 19 | 1.006 | 1.655 |
| fs_hot | 2 | 15 | 1.625 | 17 | 1.133 | 1.783 |

The agreement bench powers the array up at k = 15 on the stability deck's 1 ns
step and predicts each cell from the sign of its offset.

| corner | seed | match % | ones % | predicted ones % | largest missed offset mV |
|---|---|---|---|---|---|
| tt | 1 | 98.83 | 49.61 | 49.22 | 1.181 |
| tt | 2 | 99.22 | 50.00 | 50.00 | 1.002 |

The model at every code (`make model-sweep`, seed 1) is in the datasheet's
figure 2 and below, at the code that the trim at tt picks (k = 1). The code
moves HD by about 0.1 point at tt: tau is 7.3 ns at k = 0 and 87 ns at
k = 15 and T 0.106 and 1.06 us, so T / tau hardly moves, flicker noise adds
under 1 % to sigma, and white noise through the window stays near 1.0 mV.
The same sweep with the one-cell step and the ramp deck's largest step
halved (`python3 tools/model_sweep.py --corners tt --half-step`) moved HD
by at most 0.009 points at every code and kept the code.

| corner | code | sigma mV | HD % | unstable bits | mean flip probability % |
|---|---|---|---|---|---|
| tt | 1 | 1.028 | 1.654 | 19 | 1.170 |
| ss_cold | 1 | 1.168 | 2.102 | 24 | 1.436 |
| ff_hot | 1 | 1.048 | 2.235 | 21 | 1.587 |
| sf_cold | 1 | 0.916 | 1.597 | 19 | 1.094 |
| fs_hot | 1 | 1.067 | 1.979 | 21 | 1.378 |

`make noise-check` (run as `python3 tools/noise_check.py --jobs 5`, its four
jobs made five; tt, seed 1, 300 power-ups a case, about 5 min) agrees with the
model in all four cases. One cell on
the model's VVDD is offset 1 and 2 sigma past its flip point, and each of
PL, NL, PR and NR carries seeded white noise sized from its gate-referred
density where the cell parts, as a current g_m v_n in its channel (g_m / I_D
read there: 13.6 and 14.7 /V for PL, 25.1 and 25.7 /V for NL at k = 0 and
15). The check therefore tests the model near the parting point and not the
noise that the devices add before it, which the model leaves out.

| code | offset | model sigma mV (white / with flicker) | model p (white / with flicker) | transient noise: landed low of runs | share, 95 % interval | agree |
|---|---|---|---|---|---|---|
| 0 | 1 sigma, 1.034 mV | 1.034 / 1.035 | 0.159 / 0.159 | 42 of 300 | 0.140, 0.105 to 0.184 | yes |
| 0 | 2 sigma, 2.067 mV | 1.034 / 1.035 | 0.023 / 0.023 | 9 of 300 | 0.030, 0.016 to 0.056 | yes |
| 15 | 1 sigma, 1.013 mV | 1.013 / 1.015 | 0.159 / 0.159 | 47 of 300 | 0.157, 0.120 to 0.202 | yes |
| 15 | 2 sigma, 2.026 mV | 1.013 / 1.015 | 0.023 / 0.023 | 3 of 300 | 0.010, 0.003 to 0.029 | yes |

The share does not move with the noise's sample time: at 2 sigma, k = 0,
it reads 0 of 100, 9 of 300 and 1 of 100 for samples every 2.9, 0.73 and
0.18 ns (`python3 tools/noise_check.py --codes 0 --sigmas 2 --repeats 100
--sample-share 0.4`, and 0.025). The same runs with the noise in series
with the gates (`python3 tools/noise_check.py --gate`) miss in all four
cases, 103, 71, 140 and 98 of 300 in the order of the table, and their
share at 2 sigma, k = 0, grows from 0.16 to 0.24 and 0.42 (50, 300 and 50
runs) as the sample time shrinks from 2.9 to 0.73 and 0.18 ns. A gate
source drives its changes through the gate capacitance into the cell's
nodes, a current that grows with frequency and that the channel's own
noise does not make. That variant stays in the tool, and its miss,
which the growth with the sample time lays on the gate source rather
than on the model, is in the design failures list.

The energy by phase comes from `signoff sim signoff/isaprint.toml energy
--corner tt --samples 2` (seeds 1 and 2) with the purge waiting for the
strong clamp, on the sequencer's former 20-cycle OFF hold, which the OFF
entry does not reach. The evaluation takes 0.340 and 0.330 nJ (core 0.122
and 0.119, sequencer 0.221 and 0.208), against 0.758 nJ (core 0.538) before
the two-step clamp and 0.460 nJ with the clamp alone. The 200 ns from EN
falling take 0.018 nJ (5.4 to 5.6 % of the total) against 0.435 nJ, then
0.140 nJ. The peak supply current there is 1.13 and 1.11 mA, which meets the
project's 2 mA row, against 11.0 mA, then 7.7 mA: with the clamp alone the
purge raised every word line while the header was still on (design failures
list).

The vote's rows come from CI's run named above. voted_row runs the
evaluate deck's circuit at k = 0 with VOTES = 1 through three power-ups of
row 0 and reads each power-up's cell states from the internal nodes as
FULLON rises: at tt, seeds 1 and 2, the three power-ups agreed in every
cell of row 0 (0D7D and BAA2), DOUT equalled their majority and DMASK read
0000, so 16 bits matched, with VALID at 4.225 us. purge_residual preloads
the array with the complement of its own power-up and purges it for the 8
cycles of OFF: the largest Q - QB left was 0.0028 to 0.0104 mV over the
five corners (seed 1), the strong clamp on 64 to 120 ns and the last word
lines up 70 to 138 ns after OFF entry. idle_current_after_done reads 754 nA
at ff_hot with EN high and CLK running 1 us after DONE, 737 nA of it in the
mapped sequencer, whose clock gates still take every edge; the core, back
in OFF, draws 17 nA. Before the repair the core alone drew 1.84 uA there
and the free-running sequencer about 26 uA more (design review, finding
F1). powerdown_current, taken in the same run 1 us after EN falls, reads
87 nA against 40 nA before the vote: the mapped sequencer now has 130 flops
where it had 58, and holds 72 nA of it. voted_fingerprint_energy reads
21.9 nJ at tt: 112 power-ups at k = 15, each 0.070 nJ in the core and
0.126 nJ in the gate-level sequencer (1.23 pJ a cycle).

The model of the modes gives the figures of a host that votes or masks
(datasheet, section 6.3). In the model bench's run at each corner of CI's
run named above, the die trimmed at tt reads HD_5 of 0.79 to 1.23 % (limit
2 %) against HD after trim of 1.58 to 2.25 %. An enrollment of 7
votes at the corner masks 3.8 to 5.4 % of the bits (limit 10 %) and leaves
an HD of 0.037 to 0.060 % with reads of 5 votes (limit 0.1 %). With
enrollments at -40, 27 and 85 C and 1.8 V, simulated one after another in
the same run with the die's seed and its code trimmed at tt, 6.5 to
9.0 % of the bits are masked and the HD at the corner is 0.0012 to 0.028 %
(limit 1 %). agreement_every_corner holds the model's predicted power-up
against the transistor array at the five corners, where it reads 98.05 to
99.61 % (limit 95 %), lowest at sf_cold and fs_hot, seed 2.

The sequencer with the vote against the one before it (commit efba57d),
through the same synthesis (flow/synth.ys, build/synth.log) and the flow
bench's stock flow (CI's run for the vote; `bash flow/run_flow.sh` on a
copy of the tree at efba57d for the sequencer before it):

| | before the vote | with the vote |
|---|---|---|
| cells after synthesis | 237 | 572 |
| flops | 58 | 130 |
| clock gates | none | 4 (sky130_fd_sc_hd__dlclkp) |
| cell area after synthesis | 2,400 um2 | 5,888 um2 |
| instances after the flow | 397 | 876 |
| standard-cell area after the flow | 3,585 um2 | 8,155 um2 |
| core / die area | 5,075 / 6,429 um2 | 12,671 / 14,854 um2 |
| setup slack, slow / fast | 37.68 / 39.09 ns | 36.30 / 38.54 ns |
| hold slack, fast / slow | 0.156 / 0.274 ns | 0.157 / 0.331 ns |
| route violations | 0 | 0 |

The clock gates take 40 % of the sequencer's energy away. The energy bench
(`python3 bench/energy.py` under tools/run_bench.py's environment, tt, seed
1, when the hand runner still called the kit's `.lib` sections) on a copy of the tree with doc/sequencer_without_clock_gates.patch, in
which every register group takes the free-running clock and each gate's
condition is its flops' enable (721 cells, 133 flops and 6,685 um2 after
synthesis; `make gate-logic` passes on its mapped netlist), read 0.400 nJ in
the sequencer and 0.518 nJ for the evaluation, against 0.241 and 0.359 nJ
with the gates (CI's run, seed 1; the same figures in the hand runner's
run). A cycle of the purge took 3.08 against 1.59 pJ, of ARM 3.02 against
1.58, of RAMP 2.15 against 1.46 and of the read 2.96 against 1.67; the two
FULLON cycles 1.68 against 2.10. The bench stops the sequencer's clock as EN
falls, as the power-down bench does, and counts the half cycle between
DONE's purge count and EN falling as leakage in both. Before the vote an
evaluation took 0.321 nJ, 0.221 nJ of it in a sequencer of 58 flops (CI's
run on 9df6dc4, seed 1). With the gates the evaluation takes 0.038 nJ more,
0.020 nJ of it in the sequencer, whose 72 added flops are clocked only where
they can change; the purge is also shorter (8 cycles against 23) and the
core returns to OFF at DONE.

Each bench's time and peak memory, one run on this machine, are given below.
Times are wall-clock with other runs beside it; memory is the largest size
of one ngspice run, as ngspice prints it at its end ("Maximum ngspice
program size"), or as `/usr/bin/time -v` or `ps` read it where noted.

| Bench      | One run               | Peak memory          | Measured by                                                              |
|------------|-----------------------|----------------------|--------------------------------------------------------------------------|
| evaluate   | 7.0 to 8.7 min (9.1 us from EN with the reset's release) | 2.33 GB | CI's run on 611fc8f: ngspice's own elapsed time and largest program size, seven runs at once |
| energy     | two simulations: the evaluate deck at once (6.8 and 7.0 min), and the mapped sequencer alone to 2.1 us in its turn (6.5 min each) | 2.31 and 4.03 GB | CI's run on 2b51c8b (ngspice's own figures); the bench took 23.7 and 23.8 min, most of it waiting for the power-down run's turn |
| powerdown  | two simulations side by side in a turn of their own: the whole circuit with the RTL sequencer (6.5 min) and the mapped sequencer alone to 6.2 us (17.5 min) | 2.31 and 4.03 GB | CI's run on 2b51c8b (ngspice's own figures), ff_hot |
| voted_energy | two simulations: the voted evaluate circuit at k = 15 (3.9 min), and the mapped sequencer through one power-up at k = 0 in its turn (7.0 min) | 2.31 and 4.03 GB | CI's run on 2b51c8b (ngspice's own figures); 17.6 min for the bench, most of it waiting for the power-down run's turn |
| voted_row  | 5.1 and 5.3 min       | 2.31 GB              | CI's run on 2b51c8b (run folders' file times); memory from CI's run on 611fc8f |
| purge      | two simulations one after the other: the reference power-up and the purge, 1.9 to 3.3 min for the bench | 2.15 GB | CI's run on 2b51c8b (run folders' file times); memory from CI's run on 611fc8f |
| stability  | three simulations (two at tt), 2.4 to 3.1 min for the bench, the tt die's power-up taken from the tt run of the same seed (model/reuse.py) | 1.65 GB | CI's run on 2b51c8b (run folders' file times); memory from CI's run on 611fc8f |
| ramp       | 1.4 to 1.6 min        | 1.63 GB              | CI's run on 611fc8f (ngspice's own figures)                              |
| abort      | 0.6 to 0.9 min        | 1.83 GB              | CI's run on 611fc8f (ngspice's own figures)                              |
| core_leak  | 0.3 min               | 2.20 GB              | CI's run on 611fc8f (ngspice's own figures)                              |
| model      | 3.0 and 3.2 min at tt (the die at two codes and its two enrollment dies at -40 and 85 C), 2.6 to 4.6 min elsewhere (the tt die, the corner's die at its code and three enrollment dies) | 1.70 GB (`/usr/bin/time -v`, the ramp deck with the array) | CI's run on 2b51c8b (run folders' file times); memory from the model bench under the hand runner, tt, seed 2 |
| agreement  | 0.7 and 0.8 min, the power-up taken from the stability run of the same corner and seed (model/reuse.py) | 1.72 GB (`ps`) when it simulates the power-up itself | CI's run on 2b51c8b (run folders' file times); memory by `ps` during `signoff sim signoff/isaprint.toml agreement --corner tt --samples 2` on 611fc8f |
| ramp_loop  | 0.8 to 0.9 min, 3.4 min at ss_cold | 2.2 GB (/usr/bin/time -v, operating point alone) | CI's run on 611fc8f (run folders' file times); memory from `signoff sim signoff/isaprint.toml ramp_loop --corner tt --samples 0` |
| logic      | 0.4 min               | not measured         | CI's run on 611fc8f (run folder's file times)                             |
| flow       | 2.7 min               | 0.67 GB (/usr/bin/time -v) | CI's run on 611fc8f (run folder's file times); memory from `signoff sim signoff/isaprint.toml flow --corner tt`; two cores |
| array_powerup (puf_array) | 1.2 to 1.7 min | 1.51 GB | CI's run on 611fc8f (ngspice's own figures), one run at a time |

CI's run named above (commit 2b51c8b, cloned beside the project's folder, as
`rm -rf ../ci-clone && git clone -q . ../ci-clone && cd ../ci-clone &&
HOME=$(mktemp -d) bash .ci/run`) took 47.9 minutes (2,872 s) on 8 cores,
from 17:44:34 to 18:32:26 by the machine's clock, with nothing else running,
and `.ci/run` exited with status 0. The sign-off of isaprint's rows took
42.4 minutes (2,546 s), its five planted faults 5.2 minutes (314 s); pytest
and signoff/puf_array.toml ran beside them on the eighth core and had ended
by minute 8.0 (pytest by minute 1.2). signoff's lock check compared the
project with the locked specification and passed. The memory in use on the
machine, read every 10 s during it (`free -m`), peaked at 19.29 GB at minute
35.9, within the 20 GB budget, where the energy benches' three sequencer
runs (4.03 GB each) started beside three purge runs and two agreement runs.
CI's run on a clean clone of cf6cfc3, which adds these documents and the
start-up file of $SPICE_USERINIT_DIR to model/reuse.py's key, took 47.7
minutes (2,862 s; rows 2,517 s, faults 331 s), peaked at 19.59 GB at minute
36.0 in the same place, and read every figure of the table above again.
CI's run on a clean clone of 2f0fc54, whose model bench checks the header
once and whose datasheet plot reads the run folders with array_log's reader,
took 46.9 minutes (2,815 s; rows 2,473 s, faults 327 s), peaked at 18.71 GB
at minute 34.6, ended SIGNOFF PASS on both configurations with 233 tests
passed, and read every figure of the table above again. CI's run on a clean
clone of 0238b7d, whose decks and code are those of 2f0fc54 (it changes
documents and a tool's description only), took 118.8 minutes (7,126 s; rows
6,334 s, faults 747 s), twice the 60-minute budget, because the same decks
ran about 1.8 to 2.6 times slower on the machine that day: the evaluate run
at tt, sample 1, took 16.3 minutes (ngspice's 977 s) against 7.0 to 8.7, the
power-down bench's mapped sequencer 46.0 minutes (2,760 s) against 17.5, and
the ramp deck at tt alone (`signoff sim signoff/isaprint.toml ramp --corner
tt --samples 2`, two runs at once) 2.9 minutes against 1.4 to 1.6 beside six
others. It peaked at 18.72 GB at minute 57.2, ended SIGNOFF PASS on both
configurations with 233 tests passed, and read every figure of the table
above again.

The mapped sequencer's runs set CI's length, because they take turns
(bench/gate_level.py). signoff starts the runs in the order of the rows, so
the power-down run starts after the 30 runs of the evaluate, stability and
model rows and holds its turn alone (17.5 minutes from minute 17.9 of the
sign-off); the three other sequencer runs then share theirs (6.5 to 7.0
minutes), and the faults follow. Two changes keep the modes' added runs
off that path. The stability and model benches at the four other corners
take the tt die's simulations from the tt run of the same seed, and the
agreement bench takes its power-up from the stability run of the same
corner and seed: model/reuse.py simulates a deck once and keeps its log and
files under a key made from its text, the contents of what it includes and
ngspice's start-up files, and `make test` empties that store first. The
voted-energy row comes first among the project's rows, so its sequencer run
is ready when the power-down run's turn ends. With its enrollment dies a
model run took 3.0 and 3.2 minutes at tt and 2.6 to 4.6 minutes elsewhere,
against 2.1 to 3.8 minutes in the run on 2ad36f3; a stability run took 2.4
to 3.1 minutes against 2.3 to 6.1, and each of the ten agreement runs 0.7
to 0.8 minutes against 3.0 and 3.1 for the two at tt. The power-down run
started 2.6 minutes earlier than in the run on 2ad36f3 (minute 20.5), and
the rows took 6.5 minutes less.

The hand runner (tools/run_bench.py) writes sign-off's own header: the
kit's switches, then its parameter, model, corner and passive files in
sign-off's order, then the seed, temperature and supply. It used to call the
kit's `.lib` sections, whose figures differed slightly from sign-off's at the
same corner and seed (design failures list). The model bench at tt, seed 2,
now reads an HD after trim of 1.78342 % both ways (`signoff sim
signoff/isaprint.toml model --corner tt --samples 2` and the bench under the
hand runner's environment), and the two header files differ in one trailing
space. The stability and
model benches build their tt reference die with the same header.

CI's runs on clean clones of 2ad36f3 and 611fc8f, before the modes' rows,
took 55.4 minutes (18.22 GB at minute 25) and 52.6 minutes (19.57 GB at minute 39.5), with
the same figures for every row they share. Commit c630e2f took 59.4 minutes
(3,561 s) and the tree of 2ad36f3 58.5 minutes (3,510 s) in the CI of
another machine, about 6 % longer than here. Before the vote,
CI's run on 9df6dc4 took 40.8 minutes and peaked at 19.1 GB. The benches
that hold the RTL sequencer take its clock as a digital source
(bench/sequencer_rtl.inc): as an analog pin, its two edges a cycle set the
time step of the whole core, and the evaluate deck took 14.3 to 16.9
minutes.

## 3 Sign-off

The project needs the `signoff` command (installed on the project's machines
under /opt/signoff), which runs the benches at the locked corners and holds
every figure to the limits in signoff/isaprint.limits.toml. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed, with its reason, in signoff/pending.

## 4 Use

The commands below build, run and test the macro. Each installs the Python
packages it needs (requirements.txt). ngspice 45, Icarus Verilog, Yosys, the
OpenROAD flow scripts under $FLOW_HOME (platform sky130hd) and the sky130A kit
under $PDK_ROOT are taken from the machine.

| Command            | Does                                                                        |
|--------------------|-----------------------------------------------------------------------------|
| `make`             | builds the d_cosim sequencer, the mapped sequencer netlist and the generated netlists |
| `make fingerprint` | one evaluation at tt, seed 1: the 16 rows in hex, ramp and readout times    |
| `make test`        | `signoff run -j 7` on the macro's configuration, with pytest and the block configurations in signoff/ beside it on the eighth core; prints their logs, then signoff/pending |
| `make layout`      | draws the array into build/gds/puf_array.gds and its picture into doc/       |
| `make crossings`   | the shortest benches once at the crossings of the ranges, seed 1            |
| `make montecarlo`  | the array's power-up for seeds 1 to 16 at the five corners, with the inter-die statistics |
| `make sensitivities CORNER=tt` | each device's power-up and static weight at k = 0 and k = 15    |
| `make step-check`  | the stability deck's power-up at its step and at half of it, five corners, at k = 15 and at k = 0 |
| `make gate-logic`  | the sequencer's testbench and reset test on its mapped netlist of kit cells (Icarus) |
| `make sign-agreement` | the sign of each cell's offset against its power-up, three sets of weights, five corners |
| `make draw-check`  | a few devices' drawn shifts in the model's deck and in two bench decks      |
| `make model-sweep` | the cell model of one die at every code and corner, and VVDD at four codes  |
| `make noise-check` | the model's flip probability against transient-noise power-ups of one cell  |
| `make datasheet-plots` | the datasheet's curves from the model sweep, signoff's table of values and its model runs |
| `make tables`      | gm/ID tables of the kit's devices into doc/tables/                           |
| `flow/run_flow.sh` | the sequencer through the stock OpenROAD flow to its final report, into build/flow |

The test command of the project is `make test`, which .ci/run calls.

## 5 Files

| Folder   | Content                                                      |
|----------|--------------------------------------------------------------|
| spice/   | one block a file, and isaprint_core with its wire loads     |
| rtl/     | the sequencer                                                |
| bench/   | sign-off benches, their measurement scripts, unit benches    |
| layout/  | the array's gdstk script and its picture's generator         |
| flow/    | the Yosys script that maps the sequencer to kit cells, and the OpenROAD flow's configuration, constraints and hooks |
| signoff/ | configuration, the copied limits and the pending list        |
| model/   | the cell model: device map, drawn shifts, one cell's figures, window, flip probability, trim, the modes' HD, shared simulations |
| tools/   | generators, the hand runner, crossings, Monte Carlo, step and sign checks, gm/ID tables |
| tests/   | pytest for the measurement, model and generator code; cases/, faults/ |
| doc/     | datasheet and its curves, design review, design failures, device tables, layout picture |
