# ============================================================================
# Makefile  Build, fingerprint and test of the isaprint macro
# ============================================================================

PDK_ROOT  ?= /opt/pdk
PYTHON    ?= python3
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# The sequencer instantiates the kit's clock-gate cell, whose functional
# model Icarus reads from the kit.
KIT_VLOG  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_MODEL := -DFUNCTIONAL -DUNIT_DELAY= $(KIT_VLOG)/primitives.v $(KIT_VLOG)/sky130_fd_sc_hd.v
STAMP     := build/.python-packages

.PHONY: all deps layout extract fingerprint gate-logic crossings montecarlo sensitivities step-check sign-agreement \
        draw-check model-sweep noise-check datasheet-plots test tables clean

all: build/isaprint_seq.vvp build/isaprint_seq_gates.spice spice/puf_array.spice bench/array_probes.inc \
     bench/split_probes.inc bench/latched_cells.inc bench/header_split.inc bench/vote_probes.inc

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------
deps: $(STAMP)

$(STAMP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# ----------------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------------
build/isaprint_seq.vvp: rtl/isaprint_seq.sv bench/isaprint_seq_cosim.sv
	@mkdir -p build
	iverilog -g2012 -s isaprint_seq_cosim -o $@ bench/isaprint_seq_cosim.sv rtl/isaprint_seq.sv $(KIT_MODEL)

build/hd_tt.lib: $(KIT_LIB)
	@mkdir -p build
	cp $< $@

build/isaprint_seq_gates.v: flow/synth.ys rtl/isaprint_seq.sv build/hd_tt.lib
	TMPDIR=/tmp yosys -q -l build/synth.log flow/synth.ys

build/isaprint_seq_gates.spice: build/isaprint_seq_gates.v tools/gates_to_spice.py
	$(PYTHON) tools/gates_to_spice.py $< $(KIT_CELLS) $@

build/isaprint_seq_mapped.v: build/isaprint_seq_gates.v

# The sequencer's testbench and reset test on the mapped netlist
gate-logic: build/isaprint_seq_mapped.v
	rm -rf build/gate_logic
	mkdir -p build/gate_logic/rtl build/gate_logic/bench
	cp $< build/gate_logic/rtl/isaprint_seq.sv
	cp bench/isaprint_seq_tb.sv bench/isaprint_seq_reset_tb.sv bench/isaprint_seq_dut.svh build/gate_logic/bench/
	$(PYTHON) bench/logic.py --root build/gate_logic build/gate_logic/run

# ----------------------------------------------------------------------------
# Generated netlists
# ----------------------------------------------------------------------------
spice/puf_array.spice: tools/make_puf_array.py
	$(PYTHON) tools/make_puf_array.py $@

bench/array_probes.inc bench/split_probes.inc bench/latched_cells.inc: tools/make_probes.py
	$(PYTHON) tools/make_probes.py $@

bench/header_split.inc: tools/make_header_split.py spice/header.spice
	$(PYTHON) tools/make_header_split.py $@

bench/vote_probes.inc: tools/make_vote_probes.py
	$(PYTHON) tools/make_vote_probes.py $@

# ----------------------------------------------------------------------------
# Array layout
# ----------------------------------------------------------------------------
layout: deps
	$(PYTHON) layout/puf_array.py build/gds/puf_array.gds
	$(PYTHON) layout/puf_array_png.py build/gds/puf_array.gds doc/puf_array_layout.png

# The benches of the macro simulate this extraction of the drawn array, as
# sign-off does.
extract: layout
	signoff extract signoff/puf_array.toml puf_array

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
fingerprint: all deps extract
	$(PYTHON) tools/run_bench.py bench/evaluate.sp --corner tt --seed 1 \
	    --folder build/runs/fingerprint --post bench/evaluate_post.py
	@grep -E "^(ramp_us|readout_us) " build/runs/fingerprint/run.log

crossings: all deps extract
	$(PYTHON) tools/crossings.py --jobs 4

montecarlo: all deps extract
	$(PYTHON) tools/montecarlo.py --jobs 6 --seeds 16

# ----------------------------------------------------------------------------
# Inputs of the cell model
# ----------------------------------------------------------------------------
CORNER ?= tt

sensitivities: all deps extract
	$(PYTHON) -m model.sensitivities --corner $(CORNER) --codes 0,15

# k = 15 on the stability deck's 1 ns step, and k = 0 on 0.25 ns, the step
# where its power-up settles
step-check: all deps extract
	$(PYTHON) tools/step_check.py --jobs 5
	$(PYTHON) tools/step_check.py --jobs 5 --code 0 --step 0.25e-9

sign-agreement: all deps extract
	$(PYTHON) tools/sign_agreement.py --jobs 5

draw-check: all deps extract
	$(PYTHON) tools/draw_check.py --corner $(CORNER)

# ----------------------------------------------------------------------------
# Cell model
# ----------------------------------------------------------------------------
model-sweep: all deps extract
	$(PYTHON) tools/model_sweep.py --jobs 5

noise-check: all deps extract
	$(PYTHON) tools/noise_check.py --jobs 4

# From the outputs of make model-sweep and of signoff's run of the model
# rows (build/signoff/isaprint, or --values and --runs for another run's)
datasheet-plots: deps
	$(PYTHON) tools/datasheet_plots.py

# The macro's configuration takes seven cores, for a 20 GB budget: a
# whole-circuit simulation holds about 2.3 GB, the mapped sequencer at
# transistor level 4.1 GB, and the energy and power-down benches hold two
# simulations each (README, bench table). pytest and the block
# configurations (one run at a time, 1.5 GB) share the eighth core and end
# within the first ten minutes; their logs are printed after the macro's.
# The store of shared simulations (model/reuse.py) starts empty, so that every
# deck of a sign-off is simulated within it.
test: all deps extract
	@rm -rf build/simulations; status=0; \
	$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	( failed=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml|signoff/isaprint.toml) continue;; esac; \
	    signoff run -j 1 $$config || failed=1; \
	  done; exit $$failed ) > build/blocks_signoff.log 2>&1 & blocks=$$!; \
	signoff run -j 7 signoff/isaprint.toml || status=1; \
	wait $$tests || status=1; \
	wait $$blocks || status=1; \
	echo "pytest:"; cat build/pytest.log; \
	echo "Block configurations:"; cat build/blocks_signoff.log; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; exit $$status

tables: deps
	$(PYTHON) tools/gmid.py tt 27
	$(PYTHON) tools/gmid.py ss -40

clean:
	rm -rf build
