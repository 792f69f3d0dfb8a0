# ============================================================================
#  Makefile    build and test the ECL/CML cell library
# ============================================================================

TCLSH       ?= tclsh
SIGNOFF     ?= signoff
CELLS       := $(basename $(notdir $(wildcard cells/*.tcl)))
LOGIC_CELLS := $(basename $(notdir $(shell grep -l "^ *function" cells/*.tcl)))
OTHER_CELLS := $(filter-out $(LOGIC_CELLS),$(CELLS))

# Each step prints its wall time, so CI shows where the budget goes.
timed = start=$$(date +%s); $(1); status=$$?; \
        echo "time $(2): $$(( $$(date +%s) - start )) s"; exit $$status
timed_step = (start=$$(date +%s); $(1); status=$$?; \
        echo "time $(2): $$(( $$(date +%s) - start )) s"; exit $$status)

.PHONY: all views lib verilog datasheet test own-tests signoff pending clean

# ---- build -------------------------------------------------------------------
all: views lib verilog datasheet

views:
	@$(call timed,$(TCLSH) tcl/build.tcl $(CELLS),build)

# Liberty from the netlists that signoff extracts, so the characteriser and
# signoff's arcs check simulate the same parasitics.
lib: views
	@$(call timed,for cell in $(CELLS); do $(SIGNOFF) extract signoff/ecl.toml $$cell || exit 1; done \
	    && $(TCLSH) char/char.tcl -out build/lib $(LOGIC_CELLS),characterise)

# Verilog models take their delays from the committed Liberty; cells without
# logic get their ports only.
verilog:
	@$(call timed,$(TCLSH) char/specify.tcl -lib lib/jeml_ecl_tt.lib -out build/verilog $(LOGIC_CELLS) \
	    $(if $(OTHER_CELLS),&& $(TCLSH) tcl/model.tcl -out build/verilog $(OTHER_CELLS)),verilog)

# Datasheets take their figures from the committed Liberty and figures files.
datasheet:
	@$(call timed,$(TCLSH) char/datasheet.tcl -lib lib -out build/doc/datasheet $(LOGIC_CELLS),datasheet)

# ---- test --------------------------------------------------------------------
# Both halves always run, and either one failing fails the target.
test:
	@status=0; $(MAKE) --no-print-directory own-tests || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; exit $$status

own-tests:
	@$(call timed,$(TCLSH) tests/run.tcl,own tests)

# Both configurations run whole; the second holds the hot-corner rows.
signoff:
	@status=0; \
	$(call timed_step,$(SIGNOFF) run signoff/ecl.toml,signoff ecl) || status=1; \
	$(call timed_step,$(SIGNOFF) run signoff/ecl_corners.toml,signoff ecl_corners) || status=1; \
	exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
