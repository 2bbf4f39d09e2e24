# The routed test block (og_block): 64 og_sdfso_4 in 4 scan chains with hd logic,
# placed and routed by OpenROAD, extracted per corner, timed by OpenSTA.
#   make block                   everything below into build/block/
#   make block OGLE_LEF=... OGLE_LIBDIR=...   other OGLE views
# OGLE views: the committed lef/ogle.lef and lib/ogle__<corner>.lib. One that is missing,
# empty or does not parse stops the build with its name (views_check.tcl): a block built
# from anything else would pass its gates without saying so. The stand-ins of
# block/standin.tcl (make block-standin) are used only when given as OGLE_LEF/OGLE_LIBDIR.
BLOCK_OUT    := $(BUILD)/block
BLOCK_STANDIN := $(BUILD)/standin/block
BLOCK_CHAINS := 4
BLOCK_LEN    := 16
OGLE_LEF     ?= $(ROOT)/lef/ogle.lef
OGLE_LIBDIR  ?= $(ROOT)/lib
BLOCK_LIBS   := $(foreach c,$(CORNERS),$(OGLE_LIBDIR)/ogle__$(c).lib)
BLOCK_ENV    := OG_LEF=$(OGLE_LEF) OG_LIBDIR=$(OGLE_LIBDIR) OG_OUT=$(BLOCK_OUT) OG_TOP=og_block
BLOCK_SRC    := block/setup.tcl block/og_block.sdc common/rules.tcl template.rules corners.rules

.PHONY: block block-force-views block-standin
stage1: block
block: $(BLOCK_OUT)/sta/summary.txt

block-standin:
	tclsh block/standin.tcl $(BLOCK_STANDIN)

# a committed view that is missing is an error here, not a reason to build from another
$(ROOT)/lef/ogle.lef:
	@echo "OGLE view $@ is missing (the committed LEF of og_sdfso_4)" >&2; exit 1
$(ROOT)/lib/ogle__%.lib:
	@echo "OGLE view $@ is missing (the committed Liberty of corner $*)" >&2; exit 1

# records which OGLE views the block is built from, after reading them; rewritten only
# when that changes, so switching to other views rebuilds the block
$(BLOCK_OUT)/views.txt: block-force-views
	@mkdir -p $(@D)
	@for t in yosys openroad sta; do command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@OG_LEF=$(OGLE_LEF) OG_LIBDIR=$(OGLE_LIBDIR) openroad -no_init -exit block/views_check.tcl > $(@D)/views_check.log 2>&1 \
	    || { grep '^views: FAIL\|^\[ERROR\|^Error' $(@D)/views_check.log >&2; exit 1; }
	@echo "lef $(OGLE_LEF) libdir $(OGLE_LIBDIR)" | cmp -s - $@ || echo "lef $(OGLE_LEF) libdir $(OGLE_LIBDIR)" > $@

$(BLOCK_OUT)/og_block_top.v: block/gen_top.tcl block/block.mk
	@mkdir -p $(@D)
	tclsh block/gen_top.tcl $(BLOCK_CHAINS) $(BLOCK_LEN) $@

$(BLOCK_OUT)/og_block.synth.v: $(BLOCK_OUT)/og_block_top.v block/og_block_logic.v block/synth.tcl $(BLOCK_OUT)/views.txt $(BLOCK_LIBS) $(BLOCK_SRC)
	$(BLOCK_ENV) OG_BLOCK=$(BLOCK_OUT) yosys -q -l $(BLOCK_OUT)/synth.log -c block/synth.tcl

$(BLOCK_OUT)/og_block.odb: $(BLOCK_OUT)/og_block.synth.v block/flow.tcl block/pdn.tcl block/rails.tcl block/gates.tcl $(OGLE_LEF) $(BLOCK_LIBS) $(BLOCK_SRC)
	rm -f $@
	$(BLOCK_ENV) OG_NETLIST=$< OG_THREADS=2 openroad -no_init -exit -log $(BLOCK_OUT)/flow.log block/flow.tcl > /dev/null

$(BLOCK_OUT)/og_block.v: $(BLOCK_OUT)/og_block.odb block/netlists.tcl
	$(BLOCK_ENV) openroad -no_init -exit -log $(BLOCK_OUT)/netlists.log block/netlists.tcl > /dev/null

$(BLOCK_OUT)/og_block.%.spef: $(BLOCK_OUT)/og_block.odb block/rcx.tcl $(BLOCK_SRC)
	$(BLOCK_ENV) OG_CORNER=$* openroad -no_init -exit -log $(BLOCK_OUT)/rcx.$*.log block/rcx.tcl > /dev/null

$(BLOCK_OUT)/sta/summary.txt: $(BLOCK_OUT)/og_block.v $(foreach c,$(CORNERS),$(BLOCK_OUT)/og_block.$(c).spef) block/sta.tcl $(BLOCK_LIBS) $(BLOCK_SRC)
	$(BLOCK_ENV) sta -no_init -exit block/sta.tcl > $(BLOCK_OUT)/sta.log 2>&1 || { tail $(BLOCK_OUT)/sta.log; exit 1; }
