# Independent cross-check of the Liberty (tests/2_timing/30-33): this bench re-simulates
# og_sdfso_4 at the index points of the committed lib/ogle__<corner>.lib, one ngspice session
# a corner (one core each), and writes build/crosscheck/<corner>/measured.json.
#   XC_NETLIST  netlist simulated: the R+C extraction; for development the schematic,
#               make XC_NETLIST=cells/og_sdfso_4/og_sdfso_4.spice ...
#   XC_WHOLE    the corners simulated at every Q<-CLK table point (all of them: the
#               specification asks for the whole arc at every corner, about 40 CPU-s a corner);
#               a corner left out is simulated at 3x3 of them (first, middle, last index).
XC_NETLIST ?= $(BUILD)/cells/og_sdfso_4/og_sdfso_4.rcx.spice
XC_WHOLE   ?= $(CORNERS)
XC_DIR     := $(BUILD)/crosscheck
# the tools' Python: the bench needs numpy, which a bare python3 may lack
XC_PY      := $(or $(PYTHON_EXE),python3) $(ROOT)/checks/crosscheck
XC_SRC     := $(wildcard $(ROOT)/checks/crosscheck/*.py)

define xc_corner
$(XC_DIR)/$(1)/measured.json: $(XC_NETLIST) $(ROOT)/lib/ogle__$(1).lib $(XC_SRC) $(ROOT)/corners.rules
	@mkdir -p $$(@D)
	$(XC_PY)/measure.py $(1) $(abspath $(XC_NETLIST)) $(ROOT)/lib/ogle__$(1).lib $$@.tmp \
	  $(if $(filter $(1),$(XC_WHOLE)),,--sub) >$$(@D)/measure.log 2>&1 \
	  || { tail -n 20 $$(@D)/measure.log; exit 1; }
	@cat $$(@D)/measure.log
	mv $$@.tmp $$@

stage2: $(XC_DIR)/$(1)/measured.json
endef
$(foreach c,$(CORNERS),$(eval $(call xc_corner,$(c))))

# the comparison report reads the cell's GDS
stage2: $(BUILD)/cells/og_sdfso_4/og_sdfso_4.gds

.PHONY: crosscheck xc-report
crosscheck: $(foreach c,$(CORNERS),$(XC_DIR)/$(c)/measured.json)
xc-report: $(BUILD)/cells/og_sdfso_4/og_sdfso_4.gds
	$(or $(PYTHON_EXE),python3) $(ROOT)/checks/report/report.py write
