# One-page datasheet of each cell from its committed Liberty, LEF and schematic.
DATASHEET_LIBS = $(foreach k,$(CORNERS),lib/ogle__$(k).lib)
.PHONY: datasheet
datasheet: $(foreach c,$(CELLS),$(BUILD)/datasheet/$(c).md)
$(BUILD)/datasheet/%.md: checks/datasheet/datasheet.tcl lef/ogle.lef $(DATASHEET_LIBS) cells/%/%.spice
	@mkdir -p $(@D)
	tclsh checks/datasheet/datasheet.tcl $* $@ lef/ogle.lef $(DATASHEET_LIBS)
stage2: datasheet
