# Knevra: views, tests and sign-off

# The cells are those of the sign-off configuration
CELLS    := $(shell sed -n 's/^cells *= *\[\(.*\)\]/\1/p' signoff/knevra.toml | tr -d '",')
$(if $(CELLS),,$(error signoff/knevra.toml has no cells list))
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
BUILD    := build

BUILT_LEF := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/knevra_site.lef $(BUILD)/lef/knevra.lef

# Liberty of every corner of the specification, the Verilog models and a
# datasheet for each cell with logic (every cell but the tap and the fills)
CORNERS          := $(shell awk '/^\[/ { corner = ($$0 == "[[corner]]") } corner && $$1 == "name" { gsub(/"/, "", $$3); print $$3 }' signoff/knevra.limits.toml)
$(if $(CORNERS),,$(error signoff/knevra.limits.toml has no corners))
GATES            := $(filter-out knv_tap_% knv_fill_%,$(CELLS))
BUILT_LIB        := $(CORNERS:%=$(BUILD)/lib/knevra_%.lib)
BUILT_VERILOG    := $(BUILD)/verilog/knevra.v
BUILT_DATASHEETS := $(GATES:%=$(BUILD)/datasheets/%.md)
BUILT_MODELS     := $(BUILT_LIB) $(BUILT_VERILOG) $(BUILT_DATASHEETS)
WRITER_SOURCES   := model/ncl.tcl flow/checks.tcl flow/taps.tcl flow/library.tcl \
                    flow/liberty_reader.tcl flow/corners.tcl flow/spice.tcl flow/characterise.tcl template.tcl \
                    signoff/knevra.toml signoff/knevra.limits.toml

# Each built view is copied beside its committed file and renamed over it
publish = for built in $(1); do \
	    case $$built in \
	        *.lef) folder=lef ;; \
	        *.lib) folder=lib ;; \
	        *.v)   folder=verilog ;; \
	        *.md)  folder=doc/datasheets ;; \
	        *)     echo "no committed folder for $$built"; exit 1 ;; \
	    esac; \
	    name=$$(basename $$built); \
	    echo "$$built -> $$folder/$$name"; \
	    mkdir -p $$folder; \
	    cp $$built $$folder/.$$name.tmp && mv $$folder/.$$name.tmp $$folder/$$name || { rm -f $$folder/.$$name.tmp; exit 1; }; \
	done

# Without the kit Magic falls back to its minimum technology and writes empty
# views, so the kit and the layouts are checked before any recipe runs. Goals
# that run no Magic work without them.
NO_KIT_GOALS := clean suite
ifneq ($(filter-out $(NO_KIT_GOALS),$(or $(MAKECMDGOALS),all)),)
  ifeq ($(strip $(PDK_ROOT)),)
    $(error PDK_ROOT is not set. It must name the folder that holds ihp-sg13g2)
  endif
  ifeq ($(wildcard $(MAGICRC)),)
    $(error No ihp-sg13g2 kit in PDK_ROOT $(PDK_ROOT). $(MAGICRC) is missing)
  endif
  MISSING_MAG := $(filter-out $(wildcard $(CELLS:%=cells/%.mag)),$(CELLS:%=cells/%.mag))
  ifneq ($(MISSING_MAG),)
    $(error Missing layout of signoff/knevra.toml cells: $(MISSING_MAG))
  endif
endif

# A recipe that fails takes its half-written target with it
.DELETE_ON_ERROR:

.PHONY: all views lef built-models models test suite signoff pin-access th23-sizing th23-settle th34w2-settle clean

all: views lef models

views: $(BUILT_LEF)

# One Magic run writes a cell's GDS, LEF and extraction, and prints a line
# starting "views:" when it fails. Standard input is closed, so a script that
# falls through to Magic's prompt ends instead of waiting.
$(CELLS:%=$(BUILD)/lef/%.lef): $(BUILD)/lef/%.lef: cells/%.mag flow/views.tcl template.tcl
	@mkdir -p $(BUILD)/log
	CELL=$* $(MAGIC) flow/views.tcl < /dev/null > $(BUILD)/log/views_$*.log 2>&1 || { grep '^views:' $(BUILD)/log/views_$*.log || tail -20 $(BUILD)/log/views_$*.log; echo "log: $(BUILD)/log/views_$*.log"; exit 1; }

$(BUILD)/lef/knevra_site.lef: flow/views.tcl template.tcl
	@mkdir -p $(BUILD)/log
	CELL=site $(MAGIC) flow/views.tcl < /dev/null > $(BUILD)/log/views_site.log 2>&1 || { grep '^views:' $(BUILD)/log/views_site.log || tail -20 $(BUILD)/log/views_site.log; echo "log: $(BUILD)/log/views_site.log"; exit 1; }

# One LEF of the site and every cell, for flows that read the library at once
$(BUILD)/lef/knevra.lef: $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/knevra_site.lef flow/views.tcl template.tcl
	@mkdir -p $(BUILD)/log
	CELL=library CELLS="$(CELLS)" $(MAGIC) flow/views.tcl < /dev/null > $(BUILD)/log/views_library.log 2>&1 || { grep '^views:' $(BUILD)/log/views_library.log || tail -20 $(BUILD)/log/views_library.log; echo "log: $(BUILD)/log/views_library.log"; exit 1; }

# Committed LEF follows the built one, and only once every view is built
lef: views
	@$(call publish,$(BUILT_LEF))

# A corner's Liberty reads every characteriser result of that corner, so it
# is written in a make run of its own after characterisation
.SECONDEXPANSION:
$(BUILT_LIB): $(BUILD)/lib/knevra_%.lib: flow/liberty.tcl $(WRITER_SOURCES) $(CELLS:%=lef/%.lef) \
                $$(wildcard $(BUILD)/char/*/$$*/*/result.tcl)
	tclsh flow/liberty.tcl $*

$(BUILT_VERILOG): flow/verilog.tcl $(WRITER_SOURCES) $(BUILD)/lib/knevra_typ_1p20V_25C.lib
	tclsh flow/verilog.tcl

$(BUILT_DATASHEETS): $(BUILD)/datasheets/%.md: flow/datasheet.tcl $(WRITER_SOURCES) lef/%.lef cells/%.mag $(BUILT_LIB)
	tclsh flow/datasheet.tcl $*

# Views of an earlier run are removed first, so that a failed step leaves
# none for the suite or sign-off to read
built-models: views
	@rm -f $(BUILT_MODELS)
	@$(MAKE) --no-print-directory characterise
	@$(MAKE) --no-print-directory $(BUILT_MODELS)

# Committed Liberty, Verilog and datasheets follow the built ones
models: built-models
	@$(call publish,$(BUILT_MODELS))

# The suite, the sizing bench and sign-off run even when an earlier step
# fails, so every verdict is printed
test: views
	@status=0; $(MAKE) --no-print-directory built-models || status=$$?; \
	tclsh tests/all.tcl || status=$$?; \
	$(MAKE) --no-print-directory th23-sizing || status=$$?; \
	signoff run signoff/knevra.toml || status=$$?; \
	exit $$status

suite:
	tclsh tests/all.tcl

signoff: built-models
	signoff run signoff/knevra.toml

# OpenROAD's pin access on every row cell alone in four orientations, on the
# committed LEF
pin-access: lef/knevra_site.lef $(CELLS:%=lef/%.lef) flow/pin_access.tcl flow/pin_access_check.tcl signoff/knevra.toml
	tclsh flow/pin_access_check.tcl $(BUILD)/pin_access

# Netlist with parasitics that signoff simulates, for the benches and the
# characteriser
$(BUILD)/extracted/%.spice: cells/%.mag cells/%.spice
	signoff extract signoff/knevra.toml $*

# The register holds other cells as subcells, so its views and netlist follow
# theirs too
REGISTER_PARTS := $(foreach cell,knv_th22n_1 knv_maj3_1,cells/$(cell).mag cells/$(cell).spice) cells/knv_tap_1.mag
$(BUILD)/lef/knv_regtmr_1.lef $(BUILD)/extracted/knv_regtmr_1.spice: $(REGISTER_PARTS)

# knv_th23_1 sizing bench on the extracted cell
th23-sizing: $(BUILD)/extracted/knv_th23_1.spice
	tclsh bench/th23_sizing.tcl

# Falling edges after rests of 1 ns to 100 us in one state, on the netlist
# of signoff extract: knv_th23_1's B, and knv_th34w2_1's D and A at the slow
# corner. Every rest of every edge must print its line.
th23-settle: SETTLE_LINES := 7
th23-settle: SETTLE_LINE := ^settle rest = [0-9.e-]* s delay = [0-9.E-]* s transition = [0-9.E-]* s p3 = [0-9.E-]* V p4 = [0-9.E-]* V$$
th34w2-settle: SETTLE_LINES := 14
th34w2-settle: SETTLE_LINE := ^settle pin = [AD] rest = [0-9.e-]* s delay = [0-9.E-]* s transition = [0-9.E-]* s$$
th23-settle th34w2-settle: %-settle: $(BUILD)/extracted/knv_%_1.spice
	@mkdir -p $(BUILD)/bench/$*_settle
	cp $< $(BUILD)/bench/$*_settle/dut.spice
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/bench/$*_settle/
	cd $(BUILD)/bench/$*_settle && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/bench/$*_settle.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
	@lines=$$(grep -c '$(SETTLE_LINE)' $(BUILD)/bench/$*_settle/run.log); \
	grep '^settle ' $(BUILD)/bench/$*_settle/run.log; \
	[ "$$lines" -eq $(SETTLE_LINES) ] || { echo "$*-settle: $$lines of $(SETTLE_LINES) rests measured, see $(BUILD)/bench/$*_settle/run.log"; exit 1; }

clean:
	rm -rf $(BUILD)

# Characterisation in ngspice
include flow/characterise.mk
