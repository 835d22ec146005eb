# Kaurel PLL: build, tests and sign-off runs

PYTHON ?= python3
CONFIG := signoff/kaurel.toml
CORNER ?= tt
BUILD := build
RTL := rtl/kaurel_sync.sv rtl/kaurel_regs.sv rtl/kaurel_seq.sv rtl/kaurel_icp_table.sv rtl/kaurel_fcount.sv \
       rtl/kaurel_integ.sv rtl/kaurel_sdm.sv rtl/kaurel_lockdet.sv rtl/kaurel_logic.sv
RTL_TESTS := tb_logic tb_reset
LOOP_RUN := $(BUILD)/signoff/kaurel.sim.loop/spec/loop/$(CORNER)
MODEL_RUN := $(BUILD)/signoff/kaurel.sim.model/spec/model/tt

.PHONY: all setup setup-test build layout layout-plot headers tables icp-table test test-python test-rtl loop loop-whole loop-skewed loop-half loop-slice phase-noise lock-plot jitter-budget plots blocks crossings crossings-model flow signoff cpu-minutes clean

all: build

setup:
	$(PYTHON) -m pip install --quiet -r requirements-plot.txt

# the logic, its testbenches and the drawn detector and pump
build: $(BUILD)/rtl/kaurel_logic $(addprefix $(BUILD)/rtl/,$(RTL_TESTS)) layout

$(BUILD)/rtl/kaurel_logic: $(RTL)
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ -s kaurel_logic $(RTL)

$(BUILD)/rtl/tb_%: $(RTL) tests/rtl/tb_%.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ $(RTL) tests/rtl/tb_$*.sv

# detector and pump layout, redrawn on every call (about a second)
layout:
	$(PYTHON) tools/layout/kaurel_pfdcp.py $(BUILD)/gds/kaurel_pfdcp.gds

layout-plot: setup layout
	$(PYTHON) tools/layout/plot.py $(BUILD)/gds/kaurel_pfdcp.gds doc/plots/layout_pfdcp.png

# model headers per corner for the design scripts and scratch decks
headers:
	$(PYTHON) tools/corner_header.py

# gm/ID and delay tables that the device sizes were taken from
tables: headers
	for script in tools/tables/*.py; do $(PYTHON) $$script || exit 1; done

# the sequencer's icp table from the committed block tables, written even when a lock
# point falls outside the bandwidth window, which then fails the target
icp-table:
	$(PYTHON) tools/make_icp_table.py

test: test-python test-rtl

setup-test:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test-python: setup-test
	$(PYTHON) -m pytest -q tests

test-rtl: $(addprefix $(BUILD)/rtl/,$(RTL_TESTS))
	for bench in $(RTL_TESTS); do \
	  vvp -n $(BUILD)/rtl/$$bench > $(BUILD)/rtl/$$bench.log; status=$$?; \
	  cat $(BUILD)/rtl/$$bench.log; \
	  test $$status -eq 0 && grep -q "^[0-9]* passed, 0 failed$$" $(BUILD)/rtl/$$bench.log || exit 1; \
	done

# the whole transistor loop settled by the logic, over an hour a corner
loop-whole: setup build
	signoff sim $(CONFIG) loop_whole --corner $(CORNER)

# the loop bench's settling run at ss_hot with the sign flop's inputs skewed both ways
loop-skewed: setup-test build
	signoff sim $(CONFIG) loop_skewed --corner ss_hot -j 1

# the loop bench with its locked ten cycles at the modulator's codes for a fraction of 0.5
loop-half: setup build
	signoff sim $(CONFIG) loop_half --corner $(CORNER) -j 2

# 100 ns of the loop bench's open-loop transistor deck, timed at one corner
loop-slice: setup build
	signoff sim $(CONFIG) loop_slice --corner $(CORNER)

# the loop bench at one corner, and plots of its stepped and locked ten cycles on transistors
loop: setup build
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) tools/plot_lock.py $(LOOP_RUN)/cycles/loop.raw doc/plots/ten_cycles_$(CORNER).png
	$(PYTHON) tools/plot_lock.py $(LOOP_RUN)/locked/loop.raw doc/plots/locked_cycles_$(CORNER).png

# the model bench at tt, and the phase noise by source of its jitter estimate
phase-noise: setup build
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) tools/plot_phase_noise.py $(MODEL_RUN)/jitter/phase_noise.json doc/plots/phase_noise_tt.png tt

# lock from reset at N = 10 on the committed block table of one corner, model with the RTL
lock-plot: setup
	$(PYTHON) tools/plot_reset_lock.py tests/cases/blocks_$(CORNER).json doc/plots/lock_from_reset_$(CORNER).png 10 \
	  "Lock from reset, $(CORNER), N = 10 (model on the committed block table)"

# jitter by source against the allocation, from the model bench logs of a whole sign-off run
jitter-budget:
	$(PYTHON) tools/jitter_budget.py build/signoff/kaurel --run "$(RUN)" --out doc/jitter_budget.rst

plots: setup
	$(PYTHON) tools/plot_lock.py $(LOOP_RUN)/cycles/loop.raw doc/plots/ten_cycles_$(CORNER).png
	$(PYTHON) tools/plot_lock.py $(LOOP_RUN)/locked/loop.raw doc/plots/locked_cycles_$(CORNER).png
	$(PYTHON) tools/plot_phase_noise.py $(MODEL_RUN)/jitter/phase_noise.json doc/plots/phase_noise_tt.png tt

# block benches at one corner, for design work
blocks:
	for bench in vco pfdcp div bias gm dac cp buf; do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

# the logic through the stock OpenROAD flow on sky130hd, from an empty build/flow
flow:
	rm -rf $(BUILD)/flow
	flow/run.sh $(BUILD)/flow
	$(PYTHON) -m kaurel.flowreport --reports $(BUILD)/flow

# each block's shortest bench at the corner crossings, outside CI, into doc/crossings.rst
crossings: layout
	$(PYTHON) tools/crossings.py

# the model bench at the six crossings, outside CI, into the same document
crossings-model: setup-test build
	$(PYTHON) tools/crossings_model.py

signoff: build
	signoff run $(CONFIG)

# wall time of every bench run of the last sign-off of each configuration
cpu-minutes:
	$(PYTHON) tools/cpu_minutes.py $(RUNS)

clean:
	rm -rf $(BUILD)
