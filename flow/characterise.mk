# Characterisation of the modelled cells, one ngspice run per cell, corner and arc

CHAR_SOURCES := flow/characterise.tcl flow/corners.tcl flow/spice.tcl flow/library.tcl model/ncl.tcl signoff/knevra.limits.toml
CHAR_JOBS    ?= $(shell nproc)

.PHONY: characterise characterise-targets

# Targets are listed only for the goals that need them, so that other goals
# run without tclsh. An empty list would pass without a single run.
ifneq ($(filter characterise characterise-targets characterise/% $(BUILD)/char/%,$(MAKECMDGOALS)),)
  CHAR_TARGETS := $(shell tclsh flow/characterise.tcl list)
  $(if $(CHAR_TARGETS),,$(error flow/characterise.tcl lists no targets))
endif
CHAR_RESULTS := $(CHAR_TARGETS:%=$(BUILD)/char/%/result.tcl)
CHAR_GROUPS  := $(sort $(foreach target,$(CHAR_TARGETS),$(word 1,$(subst /, ,$(target)))/$(word 2,$(subst /, ,$(target)))))

# A jobserver from make -j is used as it is, otherwise CHAR_JOBS runs at once
characterise:
	@$(MAKE) --no-print-directory $(if $(filter -j%,$(MAKEFLAGS)),,-j$(CHAR_JOBS)) characterise-targets

characterise-targets: $(CHAR_GROUPS:%=characterise/%)

# The time of each cell and corner, once its targets are done
.PHONY: $(CHAR_GROUPS:%=characterise/%)
$(foreach group,$(CHAR_GROUPS),$(eval characterise/$(group): $(filter $(BUILD)/char/$(group)/%,$(CHAR_RESULTS))))
$(CHAR_GROUPS:%=characterise/%):
	@tclsh flow/characterise.tcl summary $(subst /, ,$(@:characterise/%=%))

# One pattern rule for each cell, on its extracted netlist
define CHAR_CELL_RULE
$(BUILD)/char/$(1)/%/result.tcl: $(BUILD)/extracted/$(1).spice $(CHAR_SOURCES)
	@tclsh flow/characterise.tcl run $(1) $$(subst /, ,$$*)
endef
$(foreach cell,$(CELLS),$(eval $(call CHAR_CELL_RULE,$(cell))))
