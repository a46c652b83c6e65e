# hemistep-interpolator
PYTHON ?= python3
SIGNOFF ?= signoff
BUILD ?= build
CONFIGS := $(wildcard signoff/*.toml)
SETUPS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all channel test pytest signoff clean

all: channel

include mk/logic.mk
include mk/netlist.mk

channel: logic netlist
	$(SIGNOFF) sim signoff/hemistep.toml channel --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic netlist
	@for config in $(SETUPS); do $(SIGNOFF) run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf $(BUILD)
