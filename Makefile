# ============================================================================
#  Makefile    build and test the ECL/CML cell library
# ============================================================================

# Sources and datasheets are UTF-8, and Tcl wraps text by characters only
# when its system encoding is UTF-8 too.
export LC_ALL := C.UTF-8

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

.PHONY: all views lib verilog datasheet block test own-tests block-check signoff bench-figures sensitivity pending clean

# ---- build -------------------------------------------------------------------
all: views lib verilog datasheet block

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

# Datasheets take their figures from the committed Liberty and figures files,
# and the tail and standby currents from the committed bench figures.
datasheet:
	@$(call timed,$(TCLSH) char/datasheet.tcl -lib lib -bench lib/jeml_ecl_bench.csv \
	    -out build/doc/datasheet $(LOGIC_CELLS),datasheet)

# The routed block goes through OpenROAD-flow-scripts with a platform that
# block/block.tcl writes beside it; the flow's own work folders are emptied
# first so that every build is a whole run.
FLOW_HOME ?= /opt/orfs/flow
block_cpu  = grep -o 'CPU time: user [0-9.]* sys [0-9.]*' $(BLOCK)/flow.log \
             | awk '{cpu += $$4 + $$6} END {printf "block flow cpu: %.0f core-s\n", cpu}'
BLOCK     := $(CURDIR)/build/block

block: views
	@$(call timed,rm -rf $(BLOCK) && $(TCLSH) block/block.tcl -out $(BLOCK) $(CELLS) \
	    && env -u MAKEFLAGS -u MAKELEVEL $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	        DESIGN_CONFIG=$(CURDIR)/block/config.mk BLOCK_DIR=$(BLOCK) WORK_HOME=$(BLOCK)/flow \
	        > $(BLOCK)/flow.log 2>&1 || { tail -30 $(BLOCK)/flow.log; exit 1; }; \
	    cp $(addprefix $(BLOCK)/flow/results/jeml/jeml_block/base/6_final.,odb gds def) $(BLOCK)/ \
	    && RAIL_ODB=$(BLOCK)/6_final.odb RAIL_REPORT=$(BLOCK)/rail.rpt openroad -exit -no_init block/rail.tcl \
	        > $(BLOCK)/rail.log 2>&1 || { cat $(BLOCK)/rail.log; exit 1; }; \
	    grep -v '^#' $(BLOCK)/rail.rpt \
	    && $(block_cpu),block)

# ---- test --------------------------------------------------------------------
# Both halves always run, and either one failing fails the target.
test:
	@status=0; $(MAKE) --no-print-directory own-tests || status=1; \
	$(MAKE) --no-print-directory block-check || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; exit $$status

own-tests:
	@$(call timed,$(TCLSH) tests/run.tcl,own tests)

# Bias nets, strap pitch and rail report of the routed block, which signoff
# does not judge.
block-check:
	@$(call timed,$(TCLSH) block/check.tcl build/block/6_final.def build/block/rail.rpt \
	    build/block/platform/jeml.lef,block check)

# Both configurations run whole; the second holds the hot-corner rows. The
# bench figures of the datasheets are then held to the library run's values.
signoff:
	@status=0; \
	$(call timed_step,$(SIGNOFF) run signoff/ecl.toml,signoff ecl) || status=1; \
	$(call timed_step,$(TCLSH) bench/figures.tcl -check lib/jeml_ecl_bench.csv,bench figures) || status=1; \
	$(call timed_step,$(SIGNOFF) run signoff/ecl_corners.toml,signoff ecl_corners) || status=1; \
	exit $$status

# Writes the bench figures file again from the last run of signoff/ecl.toml.
bench-figures:
	$(TCLSH) bench/figures.tcl -out lib/jeml_ecl_bench.csv

# Input sensitivity curve of ecl_div2_1 at tt and ss, on the netlists that
# signoff extracts. It takes about 170 ngspice runs, three at a time.
sensitivity: views
	@$(call timed,for cell in ecl_div2_1 ecl_bias_1; do $(SIGNOFF) extract signoff/ecl.toml $$cell || exit 1; done \
	    && $(TCLSH) bench/sensitivity.tcl -out doc/datasheet,sensitivity)

pending:
	@cat signoff/pending

clean:
	rm -rf build
