# Kaurel PLL: build, tests and sign-off runs

PYTHON ?= python3
CONFIG := signoff/kaurel.toml
CORNER ?= tt
BUILD := build
RTL := rtl/kaurel_sync.sv rtl/kaurel_integ.sv rtl/kaurel_sdm.sv rtl/kaurel_integral.sv
LOOP_RUN := $(BUILD)/signoff/kaurel.sim.loop/spec/loop/$(CORNER)

.PHONY: all setup build headers tables test test-python test-rtl behavioural loop plots blocks signoff cpu-minutes clean

all: build

setup:
	$(PYTHON) -m pip install --quiet -r requirements-plot.txt

# integral path, compiled as the loop bench and the checks use it
build: $(BUILD)/rtl/integral $(BUILD)/rtl/tb_integral

$(BUILD)/rtl/integral: $(RTL)
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

$(BUILD)/rtl/tb_integral: $(RTL) tests/rtl/tb_integral.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ $(RTL) tests/rtl/tb_integral.sv

# model headers per corner for the design scripts and scratch decks
headers:
	$(PYTHON) tools/corner_header.py

# gm/ID and delay tables that the device sizes were taken from
tables: headers
	for script in tools/tables/*.py; do $(PYTHON) $$script || exit 1; done

test: test-python test-rtl

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl: $(BUILD)/rtl/tb_integral
	vvp -n $(BUILD)/rtl/tb_integral > $(BUILD)/rtl/tb_integral.log
	cat $(BUILD)/rtl/tb_integral.log
	grep -q "^[0-9]* passed, 0 failed" $(BUILD)/rtl/tb_integral.log

# first closing of the loop, on behavioural blocks
behavioural:
	$(PYTHON) tools/run_behavioural.py

# the transistor loop locking at one corner, and its lock-transient plot
loop: setup build
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) tools/plot_lock.py $(LOOP_RUN)/loop/loop.raw doc/plots/lock_transient_$(CORNER).png

plots: setup
	$(PYTHON) tools/plot_lock.py $(LOOP_RUN)/loop/loop.raw doc/plots/lock_transient_$(CORNER).png

# block benches at one corner, for design work
blocks:
	for bench in vco pfdcp div bias gm dac cp buf; do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

signoff: build
	signoff run $(CONFIG)

# wall time of every bench run of the last sign-off of each configuration
cpu-minutes:
	$(PYTHON) tools/cpu_minutes.py $(RUNS)

clean:
	rm -rf $(BUILD)
