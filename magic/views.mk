# Views of each cell, rebuilt by Magic from the committed .mag (the cell's source):
#   build/cells/<c>/<c>.gds .lef .lvs.spice .cdl .rcx.spice, build/lef/ogle.lef
# and the .mag its drawing script makes, for the check that the two agree.
MAGRC   := $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGRC)
KLAYOUT_PY ?= $(PYTHON_EXE)

.PHONY: views lef mag drawn
views: $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/views.done) $(BUILD)/lef/ogle.lef
lef: $(BUILD)/lef/ogle.lef
drawn: $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/drawn/$(c).mag)

define CELL_RULES
$(BUILD)/cells/$(1)/views.done: cells/$(1)/$(1).mag magic/views.tcl magic/extract.tcl magic/cdl.tcl magic/gds_clean.py template.rules
	@mkdir -p $$(@D)
	OG_CELL=$(1) OG_SRC=cells/$(1) OG_OUT=$$(@D) $(MAGIC) magic/views.tcl </dev/null >$$(@D)/views.log 2>&1 \
	  || { tail -20 $$(@D)/views.log; exit 1; }
	@test -s $$(@D)/$(1).lvs.spice && test -s $$(@D)/$(1).rcx.spice && test -s $$(@D)/$(1).lef
	$(KLAYOUT_PY) magic/gds_clean.py $$(@D)/$(1).magic.gds $$(@D)/$(1).gds
	tclsh magic/cdl.tcl $$(@D)/$(1).lvs.spice cells/$(1)/$(1).mag $$(@D)/$(1).cdl
	@touch $$@

$(BUILD)/cells/$(1)/drawn/$(1).mag: cells/$(1)/$(1).tcl magic/draw.tcl magic/draw_cell.tcl template.rules
	@mkdir -p $$(@D)
	OG_CELL=$(1) OG_OUT=$$(@D) $(MAGIC) magic/draw_cell.tcl </dev/null >$$(@D)/draw.log 2>&1 \
	  || { tail -20 $$(@D)/draw.log; exit 1; }
	@test -s $$@
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULES,$(c))))

$(BUILD)/lef/ogle.lef: $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/views.done) magic/lef_lib.tcl
	@mkdir -p $(@D)
	tclsh magic/lef_lib.tcl $@ $(foreach c,$(CELLS),$(c):cells/$(c)/$(c).mag:$(BUILD)/cells/$(c)/$(c).lef)

# Redraw every cell from its script into cells/ (a developer's step; CI only checks).
mag: drawn
	$(foreach c,$(CELLS),cp $(BUILD)/cells/$(c)/drawn/$(c).mag cells/$(c)/$(c).mag;)

stage1: views drawn
