# ============================================================================
#  Makefile    build and test the ECL/CML cell library
# ============================================================================

TCLSH   ?= tclsh
SIGNOFF ?= signoff
CELLS   := $(basename $(notdir $(wildcard cells/*.tcl)))

# Each step prints its wall time, so CI shows where the budget goes.
timed = start=$$(date +%s); $(1); status=$$?; \
        echo "time $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all views test own-tests signoff pending clean

# ---- build -------------------------------------------------------------------
all: views

views:
	@$(call timed,$(TCLSH) tcl/build.tcl $(CELLS),build)

# ---- test --------------------------------------------------------------------
# Both halves always run, and either one failing fails the target.
test:
	@status=0; $(MAKE) --no-print-directory own-tests || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; exit $$status

own-tests:
	@$(call timed,$(TCLSH) tests/run.tcl,own tests)

signoff:
	@$(call timed,$(SIGNOFF) run signoff/ecl.toml,signoff ecl)

pending:
	@cat signoff/pending

clean:
	rm -rf build
