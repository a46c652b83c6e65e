# Delay line drawn by Magic from the kit's device generators, as GDS for the sign-off

LAYOUT_DIR    := build/layout
LAYOUT_SCRIPT := layout/hs_delay_line.tcl
LAYOUT_GDS    := $(LAYOUT_DIR)/hs_delay_line.gds
LAYOUT_RC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC         ?= magic

.PHONY: layout

layout: $(LAYOUT_GDS)

# Magic loads any .mag of the same name from its working folder, so it runs in an empty one.
$(LAYOUT_GDS): $(LAYOUT_SCRIPT) mk/layout.mk
	@command -v $(MAGIC) >/dev/null || { echo "layout: $(MAGIC) not found on PATH" >&2; exit 1; }
	@test -f $(LAYOUT_RC) || { echo "layout: no magicrc at $(LAYOUT_RC)" >&2; exit 1; }
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && $(MAGIC) -dnull -noconsole -rcfile $(LAYOUT_RC) $(abspath $(LAYOUT_SCRIPT)) \
	  $(abspath $@) < /dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log >&2; echo "layout: magic failed" >&2; exit 1; }
	@grep -q "^magic drc errors: " $(LAYOUT_DIR)/magic.log && test -f $@ \
	  || { tail -20 $(LAYOUT_DIR)/magic.log >&2; rm -f $@; echo "layout: magic wrote no GDS" >&2; exit 1; }
	@grep "^magic drc errors: " $(LAYOUT_DIR)/magic.log

# Picture of the line's left end for the README, from KLayout's Python module
LAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUT_LAYERS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
LAYOUT_PICTURE := doc/hs_delay_line.png

.PHONY: picture

picture: $(LAYOUT_GDS) layout/picture.py
	@test -n "$(LAYOUT_PYTHON)" || { echo "picture: set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	$(LAYOUT_PYTHON) layout/picture.py $(LAYOUT_GDS) $(LAYOUT_LAYERS) $(LAYOUT_PICTURE)
