# Knevra: views, tests and sign-off

# The cells are those of the sign-off configuration
CELLS    := $(shell sed -n 's/^cells *= *\[\(.*\)\]/\1/p' signoff/knevra.toml | tr -d '",')
$(if $(CELLS),,$(error signoff/knevra.toml has no cells list))
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
BUILD    := build

BUILT_LEF := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/knevra_site.lef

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

.PHONY: all views lef test suite signoff th23-sizing clean

all: views lef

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

# Committed LEF follows the built one, and only once every view is built.
# Each file is copied beside its target and renamed over it.
lef: views
	@for built in $(BUILT_LEF); do \
	    name=$$(basename $$built); \
	    echo "$$built -> lef/$$name"; \
	    cp $$built lef/.$$name.tmp && mv lef/.$$name.tmp lef/$$name || { rm -f lef/.$$name.tmp; exit 1; }; \
	done

# The sizing bench and sign-off run even when an earlier step fails, so every
# verdict is printed
test: views
	@status=0; tclsh tests/all.tcl || status=$$?; \
	$(MAKE) --no-print-directory th23-sizing || status=$$?; \
	signoff run signoff/knevra.toml || status=$$?; \
	exit $$status

suite:
	tclsh tests/all.tcl

signoff: views
	signoff run signoff/knevra.toml

# knv_th23_1 sizing bench on the extracted cell
th23-sizing:
	signoff extract signoff/knevra.toml knv_th23_1
	tclsh bench/th23_sizing.tcl

clean:
	rm -rf $(BUILD)
