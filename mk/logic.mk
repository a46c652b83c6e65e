# Channel logic as a d_cosim library for ngspice

LOGIC_RTL     := rtl/hs_clock_gate.sv rtl/hs_counter.sv rtl/hs_sequencer.sv rtl/hs_logic.sv
LOGIC_TOP     := hs_logic
LOGIC_DIR     := build/logic
LOGIC_WORK    := $(LOGIC_DIR)/vlnggen
LOGIC_LIB     := $(LOGIC_DIR)/$(LOGIC_TOP).so
LOGIC_NGSPICE ?= ngspice
LOGIC_VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen

.PHONY: logic lint clean-logic

logic: $(LOGIC_LIB)

# vlnggen names its output after the first argument that ends in .v. With only
# .sv sources it writes ".so" and "_obj_dir" in the working folder, so we run
# it in a fresh folder of its own and move the library out by that name.
# MAKEFLAGS is cleared because the script starts Verilator's own make.
$(LOGIC_LIB): $(LOGIC_RTL) mk/logic.mk
	@command -v verilator >/dev/null || { echo "logic: verilator not found on PATH" >&2; exit 1; }
	@command -v $(LOGIC_NGSPICE) >/dev/null || { echo "logic: $(LOGIC_NGSPICE) not found" >&2; exit 1; }
	@test -f $(LOGIC_VLNGGEN) || { echo "logic: vlnggen not found at $(LOGIC_VLNGGEN)" >&2; exit 1; }
	rm -rf $(LOGIC_WORK) $(LOGIC_LIB)
	mkdir -p $(LOGIC_WORK)
	cd $(LOGIC_WORK) && MAKEFLAGS= SPICE_USERINIT_DIR=$(abspath $(LOGIC_WORK)) \
	  $(LOGIC_NGSPICE) $(LOGIC_VLNGGEN) -- -Wall --top-module $(LOGIC_TOP) \
	  $(abspath $(LOGIC_RTL)) < /dev/null > vlnggen.log 2>&1 \
	  || { cat vlnggen.log >&2; echo "logic: vlnggen failed" >&2; exit 1; }
	@test -f $(LOGIC_WORK)/.so || { cat $(LOGIC_WORK)/vlnggen.log >&2; echo "logic: vlnggen made no library" >&2; exit 1; }
	mv $(LOGIC_WORK)/.so $(LOGIC_LIB)

lint:
	verilator --lint-only -Wall --top-module $(LOGIC_TOP) $(LOGIC_RTL)

clean-logic:
	rm -rf $(LOGIC_DIR)
