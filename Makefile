# hemistep-interpolator
PYTHON ?= python3
SIGNOFF ?= signoff
BUILD ?= build
CONFIGS := $(wildcard signoff/*.toml)
SETUPS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= channel
CORNER ?= tt

.PHONY: help all channel sim test pytest signoff mismatch sweep crossed setup clean

help:
	@echo "make help         this list"
	@echo "make all          the same as make channel"
	@echo "make channel      convert the four stops at tt and print their codes and errors"
	@echo "make sim          one bench at one corner: make sim BENCH=doubler CORNER=ss_cold"
	@echo "make test         make pytest, then make signoff"
	@echo "make pytest       the measurement scripts' tests"
	@echo "make signoff      signoff run on each configuration in signoff/"
	@echo "make mismatch     the channel at tt on eight fixed-seed mismatch samples (not in CI)"
	@echo "make sweep        the channel at tt over 32 stop times, one offset over all (not in CI)"
	@echo "make crossed      each block's shortest bench at the crossed corners (not in CI)"
	@echo "make setup        the latest SEN and LAST that the pulse former takes, at the four corners (not in CI)"
	@echo "make logic        the logic's d_cosim library"
	@echo "make lint         Verilator's lint of the RTL"
	@echo "make netlist      the logic synthesized by Yosys alone, as SPICE, for quick replays"
	@echo "make flow         the logic placed and routed by ORFS"
	@echo "make routed       the routed logic's netlist and wiring as SPICE"
	@echo "make layout       the delay line drawn in Magic, as GDS"
	@echo "make picture      doc/hs_delay_line.png, the left end of the drawn line"
	@echo "make plots        the datasheet plots in doc/ from a sign-off run: make plots RUN=build/signoff/hemistep LABEL='CI run of commit 9318ca1, tt'"
	@echo "make clean        remove build/"
	@echo "make clean-logic  remove build/logic/"

include mk/logic.mk
include mk/netlist.mk
include mk/layout.mk
include mk/flow.mk
include mk/plots.mk

all: channel

channel: logic layout routed
	$(SIGNOFF) sim signoff/hemistep.toml channel --corner tt

sim: logic layout routed
	$(SIGNOFF) sim signoff/hemistep.toml $(BENCH) --corner $(CORNER) --out $(BUILD)/sim/$(BENCH)-$(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic layout routed
	@for config in $(SETUPS); do $(SIGNOFF) run $$config || exit 1; done

test: pytest signoff

# Runs outside CI, recorded in doc/runs.rst
mismatch: logic layout routed
	$(SIGNOFF) sim sweeps/mismatch.toml channel --corner tt --samples 8 --out $(BUILD)/mismatch

# Each stop group runs its four stops one after another, so signoff sim runs one group a core.
# The groups are collected even when signoff sim fails, so that the collection names the groups
# that failed.
sweep: logic layout routed
	$(SIGNOFF) sim sweeps/sweep.toml sweep --corner tt --out $(BUILD)/sweep; \
	status=$$?; $(PYTHON) -m hemistep.sweep --collect $(BUILD)/sweep && exit $$status

crossed: logic layout routed
	$(SIGNOFF) sim sweeps/crossed.toml doubler sync clock_gate idle channel --out $(BUILD)/crossed

# about 12 CPU minutes over the four corners, more than CI's budget leaves
setup: logic layout routed
	$(SIGNOFF) sim sweeps/setup.toml port_setup --out $(BUILD)/setup

clean:
	rm -rf $(BUILD)
