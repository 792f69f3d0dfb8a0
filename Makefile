# ============================================================================
#  Makefile    build and test the ECL/CML cell library
# ============================================================================

TCLSH   ?= tclsh
SIGNOFF ?= signoff
CELLS   := $(basename $(notdir $(wildcard cells/*.tcl)))

.PHONY: all views test own-tests signoff pending clean

# ---- build -----------------------------------------------------------------
all: views

views:
	$(TCLSH) tcl/build.tcl $(CELLS)

# ---- test ------------------------------------------------------------------
test: own-tests signoff

own-tests:
	$(TCLSH) tests/run.tcl

signoff:
	$(SIGNOFF) run signoff/ecl.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
