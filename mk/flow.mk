# Channel logic placed and routed by the stock ORFS flow, and the routed netlist as SPICE

FLOW_CONFIG  := flow/config.mk
FLOW_SOURCES := $(FLOW_CONFIG) flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl \
                flow/pre_cts.tcl flow/post_cts.tcl
FLOW_WORK    := $(BUILD)/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/$(LOGIC_TOP)/base
FLOW_DONE    := $(FLOW_WORK)/flow.done
FLOW_THREADS ?= 2
ROUTED_SPICE := $(LOGIC_DIR)/hs_logic_routed.spice

.PHONY: flow routed

flow: $(FLOW_DONE)

routed: $(ROUTED_SPICE)

# The flow starts from an empty work folder, because ORFS rebuilds only from the
# stage whose files changed. MAKEFLAGS is cleared so that no -j reaches it.
$(FLOW_DONE): $(LOGIC_RTL) $(FLOW_SOURCES) mk/flow.mk
	@test -n "$(FLOW_HOME)" -a -f "$(FLOW_HOME)/Makefile" || { echo "flow: FLOW_HOME does not hold ORFS" >&2; exit 1; }
	@command -v openroad >/dev/null || { echo "flow: openroad not found on PATH" >&2; exit 1; }
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	MAKEFLAGS= $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath $(FLOW_CONFIG)) \
	  WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=$(FLOW_THREADS) finish \
	  < /dev/null > $(FLOW_WORK)/flow.log 2>&1 \
	  || { tail -30 $(FLOW_WORK)/flow.log >&2; echo "flow: ORFS failed, see $(FLOW_WORK)/flow.log" >&2; exit 1; }
	@for file in 6_final.odb 6_final.v 6_final.def 6_final.spef 6_final.sdc; do \
	  test -s $(FLOW_RESULTS)/$$file || { echo "flow: ORFS wrote no $$file" >&2; exit 1; }; done
	touch $@

$(ROUTED_SPICE): $(FLOW_DONE) hemistep/routed.py hemistep/netlist.py
	@test -f $(NETLIST_LIBRARY) || { echo "routed: no cell library at $(NETLIST_LIBRARY)" >&2; exit 1; }
	mkdir -p $(LOGIC_DIR)
	$(PYTHON) -m hemistep.routed $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.def \
	  $(FLOW_RESULTS)/6_final.spef $(NETLIST_LIBRARY) $@
