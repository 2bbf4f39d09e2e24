# Liberty of the OGLE cells (char/characterise.tcl), one ngspice session a corner on one
# core, in build/char/<corner>/; `make -j2 lib` runs the two corners side by side.
#   make lib                       build/lib/ogle__<corner>.lib from the R+C extraction
#   make lib CHAR_NETLIST=cells/og_sdfso_4/og_sdfso_4.spice    (schematic, development only)
# Only Liberty made from the R+C extraction is committed as lib/ogle__<corner>.lib.
CHAR_NETLIST ?= $(BUILD)/cells/og_sdfso_4/og_sdfso_4.rcx.spice
CHAR_SRC     := $(wildcard $(ROOT)/char/*.tcl) $(ROOT)/char/cells.rules $(ROOT)/corners.rules \
                $(ROOT)/template.rules $(ROOT)/common/rules.tcl \
                $(wildcard $(ROOT)/cells/*/*.mag) $(wildcard $(ROOT)/lef/*.lef)

lib: $(foreach c,$(CORNERS),$(BUILD)/lib/ogle__$(c).lib)

# the extraction comes out of magic/views.mk's stamp with the cell's other views
$(BUILD)/cells/og_sdfso_4/og_sdfso_4.rcx.spice: $(BUILD)/cells/og_sdfso_4/views.done

$(BUILD)/lib/ogle__%.lib: $(CHAR_NETLIST) $(CHAR_SRC)
	@mkdir -p $(BUILD)/char/$* $(@D)
	tclsh $(ROOT)/char/characterise.tcl -corner $* -out $@ -run $(BUILD)/char/$* \
	  -netlist og_sdfso_4=$(abspath $(CHAR_NETLIST)) >$(BUILD)/char/$*/char.log 2>&1 \
	  || { tail -n 30 $(BUILD)/char/$*/char.log; exit 1; }
	@tail -n 1 $(BUILD)/char/$*/char.log

# Benchmark (not a test): one cell-corner characterised alone in a folder of its own, its
# cost per part (CPU seconds of ngspice and the characteriser, simulations, transient time
# points) and its Liberty compared with the committed one.
#   make char-bench [CHAR_BENCH_CORNER=ss_100C_1v60]
CHAR_BENCH_CORNER ?= tt_025C_1v80
CHAR_BENCH_DIR    := $(BUILD)/char-bench/$(CHAR_BENCH_CORNER)
.PHONY: char-bench
char-bench: $(CHAR_NETLIST)
	rm -rf $(CHAR_BENCH_DIR) && mkdir -p $(CHAR_BENCH_DIR)
	tclsh $(ROOT)/char/characterise.tcl -corner $(CHAR_BENCH_CORNER) -out $(CHAR_BENCH_DIR)/ogle.lib \
	  -run $(CHAR_BENCH_DIR) -netlist og_sdfso_4=$(abspath $(CHAR_NETLIST)) >$(CHAR_BENCH_DIR)/char.log 2>&1 \
	  || { tail -n 30 $(CHAR_BENCH_DIR)/char.log; exit 1; }
	tclsh $(ROOT)/char/bench_table.tcl $(CHAR_BENCH_DIR)/run.info
	tclsh $(ROOT)/char/lib_compare.tcl $(ROOT)/lib/ogle__$(CHAR_BENCH_CORNER).lib $(CHAR_BENCH_DIR)/ogle.lib
