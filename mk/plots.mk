# Datasheet plots in doc/ from a sign-off build folder, with the layout picture

RUN   ?= $(BUILD)/signoff/hemistep
LABEL ?=

# Checked when the makefile is read, so that a missing label stops make before Magic runs.
ifneq ($(filter plots,$(MAKECMDGOALS)),)
ifeq ($(strip $(LABEL)),)
$(error plots: name the run, for example LABEL="CI run of commit 9318ca1, tt")
endif
endif

.PHONY: plots

plots: $(LAYOUT_GDS)
	PYTHON_EXE="$(LAYOUT_PYTHON)" $(PYTHON) -m hemistep.plots $(RUN) doc --run "$(LABEL)" \
	  --layout $(LAYOUT_GDS) --layers $(LAYOUT_LAYERS)
