# Independent cross-check of the Liberty (tests/2_timing/30-33): this bench re-simulates
# og_sdfso_4 at the index points of the committed lib/ogle__<corner>.lib, one ngspice session
# a corner (one core each), and writes build/crosscheck/<corner>/measured.json.
#   XC_NETLIST  netlist simulated: the R+C extraction; for development the schematic,
#               make XC_NETLIST=cells/og_sdfso_4/og_sdfso_4.spice ...
#   XC_STANDIN=1  measure at the points of a stand-in Liberty written by this bench
#               (build/crosscheck/<corner>/standin.lib) instead of the committed one;
#               run the tests with OG_XC_STANDIN=1 to compare against it.
#   XC_WHOLE    the corner simulated at every Q<-CLK table point; the others at 3x3 of them
#               (first, middle, last index), to keep CI time down.
XC_NETLIST ?= $(BUILD)/cells/og_sdfso_4/og_sdfso_4.rcx.spice
XC_WHOLE   ?= tt_025C_1v80
XC_STANDIN ?=
XC_DIR     := $(BUILD)/crosscheck
# the tools' Python: the bench needs numpy, which a bare python3 may lack
XC_PY      := $(or $(PYTHON_EXE),python3) $(ROOT)/checks/crosscheck
XC_SRC     := $(wildcard $(ROOT)/checks/crosscheck/*.py)

ifeq ($(XC_STANDIN),1)
xc_points = $(XC_DIR)/$(1)/skeleton.lib
else
xc_points = $(ROOT)/lib/ogle__$(1).lib
endif

define xc_corner
$(XC_DIR)/$(1)/measured.json: $(XC_NETLIST) $(call xc_points,$(1)) $(XC_SRC) $(ROOT)/corners.rules
	@mkdir -p $$(@D)
	$(XC_PY)/measure.py $(1) $(abspath $(XC_NETLIST)) $(call xc_points,$(1)) $$@.tmp \
	  $(if $(filter $(1),$(XC_WHOLE)),,--sub) >$$(@D)/measure.log 2>&1 \
	  || { tail -n 20 $$(@D)/measure.log; exit 1; }
	@cat $$(@D)/measure.log
	mv $$@.tmp $$@

$(XC_DIR)/$(1)/skeleton.lib: $(ROOT)/checks/crosscheck/standin.py $(ROOT)/corners.rules
	@mkdir -p $$(@D)
	$(XC_PY)/standin.py skeleton $(1) $$@

$(XC_DIR)/$(1)/standin.lib: $(XC_DIR)/$(1)/measured.json $(XC_DIR)/$(1)/skeleton.lib
	$(XC_PY)/standin.py fill $(XC_DIR)/$(1)/skeleton.lib $$< $$@

stage2: $(XC_DIR)/$(1)/measured.json $(if $(XC_STANDIN),$(XC_DIR)/$(1)/standin.lib)
endef
$(foreach c,$(CORNERS),$(eval $(call xc_corner,$(c))))

# the comparison report reads the cell's GDS
stage2: $(BUILD)/cells/og_sdfso_4/og_sdfso_4.gds

.PHONY: crosscheck xc-report
crosscheck: $(foreach c,$(CORNERS),$(XC_DIR)/$(c)/measured.json $(if $(XC_STANDIN),$(XC_DIR)/$(c)/standin.lib))
xc-report: $(BUILD)/cells/og_sdfso_4/og_sdfso_4.gds
	$(or $(PYTHON_EXE),python3) $(ROOT)/checks/report/report.py write
