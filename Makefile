# Knevra: views, tests and sign-off

# The cells are those of the sign-off configuration
CELLS    := $(shell sed -n 's/^cells *= *\[\(.*\)\]/\1/p' signoff/knevra.toml | tr -d '",')
$(if $(CELLS),,$(error signoff/knevra.toml has no cells list))
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
BUILD    := build

BUILT_LEF := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/knevra_site.lef

.PHONY: all views lef test suite signoff clean

all: views lef

views: $(BUILT_LEF)

# One Magic run writes a cell's GDS, LEF and extraction
$(BUILD)/lef/%.lef: cells/%.mag flow/views.tcl template.tcl
	@mkdir -p $(BUILD)/log
	CELL=$* $(MAGIC) flow/views.tcl > $(BUILD)/log/views_$*.log 2>&1 || { tail -20 $(BUILD)/log/views_$*.log; exit 1; }

$(BUILD)/lef/knevra_site.lef: flow/views.tcl template.tcl
	@mkdir -p $(BUILD)/log
	CELL=site $(MAGIC) flow/views.tcl > $(BUILD)/log/views_site.log 2>&1 || { tail -20 $(BUILD)/log/views_site.log; exit 1; }

# Committed LEF follows the built one
lef: views
	cp $(BUILT_LEF) lef/

# Sign-off runs even when the suite fails, so both verdicts are printed
test: views
	@status=0; tclsh tests/all.tcl || status=$$?; \
	signoff run signoff/knevra.toml || status=$$?; \
	exit $$status

suite:
	tclsh tests/all.tcl

signoff: views
	signoff run signoff/knevra.toml

clean:
	rm -rf $(BUILD)
