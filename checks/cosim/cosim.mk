# Verilog model of og_sdfso_4 against ngspice (checks/cosim); read by tests/2_timing/2[0-9]_*.
#   make liberty-standin stand-in Liberty per corner under build/standin/ (until lib/ogle__*.lib exist)
#   make specify   regenerate the model's specify section from the Liberty (edits the .v)
#   make cosim     co-simulation runs: intact netlist at every corner, damaged copies at the
#                  first corner; reports in build/cosim/<net>/<corner>/<variant>/report.txt
# COSIM_NET picks the netlist: sch (hand schematic) or rcx (R+C extraction of the layout).
COSIM_NET     ?= rcx
COSIM_NET_sch := $(ROOT)/cells/og_sdfso_4/og_sdfso_4.spice
COSIM_NET_rcx := $(BUILD)/cells/og_sdfso_4/og_sdfso_4.rcx.spice
CO            := $(BUILD)/cosim/$(COSIM_NET)
CO_DIR        := $(ROOT)/checks/cosim
CO_MODEL      := $(ROOT)/cells/og_sdfso_4/og_sdfso_4.v
CO_RULES      := $(CO_DIR)/cosim.rules $(ROOT)/corners.rules $(ROOT)/common/rules.tcl
CO_CORNER1    := $(firstword $(CORNERS))
CO_DAMAGE     := swap_d_si cut_so
CO_REPORTS    := $(foreach c,$(CORNERS),$(CO)/$(c)/intact/report.txt) \
                 $(foreach v,$(CO_DAMAGE),$(CO)/$(CO_CORNER1)/$(v)/report.txt)

.PHONY: liberty-standin specify cosim
stage2: liberty-standin cosim

liberty-standin: $(foreach c,$(CORNERS),$(BUILD)/standin/ogle__$(c).lib)
$(BUILD)/standin/ogle__%.lib: $(CO_DIR)/standin_lib.tcl $(ROOT)/corners.rules $(ROOT)/common/rules.tcl
	tclsh $< $* $@

specify: liberty-standin
	tclsh char/specify.tcl -update $(CO_MODEL)

cosim: $(CO_REPORTS)
	@echo $(COSIM_NET) > $(BUILD)/cosim/current
	@cat $(CO_REPORTS:report.txt=runtime.txt)

$(CO)/stim/events.txt: $(CO_DIR)/stimulus.tcl $(CO_RULES)
	mkdir -p $(@D) && tclsh $< $(@D) > $(@D)/stimulus.log

$(CO)/net/intact.spice: $(COSIM_NET_$(COSIM_NET))
	mkdir -p $(@D) && cp $< $@
$(CO)/net/%.spice: $(CO)/net/intact.spice $(CO_DIR)/damage_%.tcl $(CO_DIR)/netlist.tcl
	tclsh $(CO_DIR)/damage_$*.tcl $< $@ > $@.log

# Verilog model, one run a corner (power pins on, specify delays on)
$(CO)/%/vlog.txt: $(CO)/stim/events.txt $(CO_MODEL) $(CO_DIR)/cosim_tb.v
	mkdir -p $(@D)
	iverilog -gspecify -DUSE_POWER_PINS -DOGLE_CORNER_$* -o $(@D)/cosim_tb.vvp $(CO_DIR)/cosim_tb.v $(CO_MODEL) 2> $(@D)/iverilog.log
	vvp -n $(@D)/cosim_tb.vvp +events=$< +out=$@ > $(@D)/vvp.log

# ngspice, one run a corner and netlist variant, then the comparison
define CO_RUN
$(CO)/$(1)/$(2)/wave.txt: $(CO)/net/$(2).spice $(CO)/net/intact.spice $(CO)/stim/events.txt $(CO_DIR)/deck.tcl $(CO_RULES)
	tclsh $(CO_DIR)/deck.tcl $(CO)/net/$(2).spice $(CO)/net/intact.spice $(1) $(CO)/stim/events.txt $$(@D)
	rm -f $$@
	cd $$(@D) && s=$$$$(date +%s%N) && ngspice -b deck.spice > ngspice.log 2>&1 && \
	  echo "$(1) $(2): ngspice $$$$(( ($$$$(date +%s%N) - s) / 1000000 )) ms" > runtime.txt
	test -s $$@
$(CO)/$(1)/$(2)/report.txt: $(CO)/$(1)/$(2)/wave.txt $(CO)/$(1)/vlog.txt $(CO_DIR)/compare.tcl $(CO_MODEL)
	tclsh $(CO_DIR)/compare.tcl $$(@D) $(CO)/stim $(CO)/$(1)/vlog.txt $(1) $(COSIM_NET)/$(2) $(CO_MODEL) > $$(@D)/compare.log
endef
$(foreach c,$(CORNERS),$(foreach v,intact $(CO_DAMAGE),$(eval $(call CO_RUN,$(c),$(v)))))
