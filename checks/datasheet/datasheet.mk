# One-page datasheet of each cell from its committed Liberty, LEF and schematic.
DATASHEET_LIBS = $(foreach k,$(CORNERS),lib/ogle__$(k).lib)
.PHONY: datasheet
datasheet: $(foreach c,$(CELLS),$(BUILD)/datasheet/$(c).md)
define DATASHEET_RULE
$(BUILD)/datasheet/$(1).md: checks/datasheet/datasheet.tcl lef/ogle.lef $(DATASHEET_LIBS) cells/$(1)/$(1).spice
	@mkdir -p $$(@D)
	tclsh checks/datasheet/datasheet.tcl $(1) $$@ lef/ogle.lef $(DATASHEET_LIBS)
endef
$(foreach c,$(CELLS),$(eval $(call DATASHEET_RULE,$(c))))
stage2: datasheet
