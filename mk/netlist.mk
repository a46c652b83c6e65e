# Channel logic synthesized onto the kit's standard cells, as a SPICE netlist for the power benches

NETLIST_VERILOG := $(LOGIC_DIR)/hs_logic_cells.v
NETLIST_SPICE   := $(LOGIC_DIR)/hs_logic_cells.spice
NETLIST_LOG     := $(LOGIC_DIR)/yosys.log
NETLIST_CELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
NETLIST_LIBERTY := $(NETLIST_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
NETLIST_LIBRARY := $(NETLIST_CELLS)/spice/sg13g2_stdcell.spice
YOSYS           ?= yosys

# opt_merge leaves one clock inverter where dfflibmap gives each falling-edge
# flip-flop and each latch its own. setundef ties undriven bits low, hilomap puts
# kit tie cells on constants, and splitnets lets opt_clean merge output bits with
# the nets that drive them. insbuf then buffers any port that still only copies
# another net.
NETLIST_SCRIPT := \
  read_liberty -lib $(NETLIST_LIBERTY); \
  read_slang -D SYNTHESIS $(abspath $(LOGIC_RTL)) --top $(LOGIC_TOP); \
  hierarchy -check -top $(LOGIC_TOP); \
  synth -top $(LOGIC_TOP) -flatten; \
  dfflibmap -liberty $(NETLIST_LIBERTY); \
  opt_merge; \
  abc -liberty $(NETLIST_LIBERTY); \
  setundef -zero; \
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
  splitnets -ports; \
  opt_clean -purge; \
  insbuf -buf sg13g2_buf_1 A X; \
  opt_clean -purge; \
  check -assert -noinit; \
  write_verilog -noattr -noexpr $(abspath $(NETLIST_VERILOG))

.PHONY: netlist

netlist: $(NETLIST_SPICE)

# abc can hang with TERM unset or dumb and a long TMPDIR, so both are set here.
$(NETLIST_VERILOG): $(LOGIC_RTL) mk/netlist.mk mk/logic.mk
	@command -v $(YOSYS) >/dev/null || { echo "netlist: $(YOSYS) not found on PATH" >&2; exit 1; }
	@test -f $(NETLIST_LIBERTY) || { echo "netlist: no Liberty at $(NETLIST_LIBERTY)" >&2; exit 1; }
	mkdir -p $(LOGIC_DIR)
	rm -f $@
	@echo "yosys: $(LOGIC_TOP) onto $(notdir $(NETLIST_LIBERTY))"
	@TMPDIR=/tmp TERM=xterm $(YOSYS) -q -l $(NETLIST_LOG) -p '$(NETLIST_SCRIPT)' < /dev/null > /dev/null \
	  || { tail -20 $(NETLIST_LOG) >&2; echo "netlist: yosys failed" >&2; exit 1; }
	@test -f $@ || { echo "netlist: yosys wrote no netlist" >&2; exit 1; }

$(NETLIST_SPICE): $(NETLIST_VERILOG) hemistep/netlist.py
	@test -f $(NETLIST_LIBRARY) || { echo "netlist: no cell library at $(NETLIST_LIBRARY)" >&2; exit 1; }
	$(PYTHON) -m hemistep.netlist $(NETLIST_VERILOG) $(NETLIST_LIBRARY) $@
