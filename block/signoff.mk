# Sign-off of the routed block (block/signoff/): merged GDS, the kit's KLayout DRC deck, Magic +
# netgen LVS, met2 net area ratios (reported, not a pass mark). Everything lands in $(SO_DIR);
# tests/1_physical/4[0-4]_*.sh read it and run the failing cases. `make signoff_report` writes
# $(SO_DIR)/report.md from the last run (wall times, tool versions, the tests' verdicts).
# The only input from the block flow is its database (og_block.odb) with the OGLE LEF it was
# built with (OGLE_LEF of block.mk); DEF and power-pin Verilog are written from the database.
# The SO_* inputs can be pointed at another routed design (the gcd of ORFS served to develop this).
SO_DIR     ?= $(BUILD)/signoff/og_block
SO_TOP     ?= og_block
SO_ODB     ?= $(BUILD)/block/og_block.odb
SO_OGLEF   ?= $(OGLE_LEF)
SO_OGGDS   ?= $(foreach c,$(CELLS),$(BUILD)/cells/$c/$c.gds)
# the cells' GDS come with their other Magic views (magic/views.mk), whose stamp is the target
SO_OGDONE  ?= $(foreach c,$(CELLS),$(BUILD)/cells/$c/views.done)
SO_OGSPICE ?= $(foreach c,$(CELLS),$(ROOT)/cells/$c/$c.spice)
SO_THREADS ?= 1
SO_HDNAME  := $(shell awk '$$1=="hd_lib"{print $$2}' $(ROOT)/template.rules)
SO_HD      := $(PDK_ROOT)/$(PDK)/libs.ref/$(SO_HDNAME)
SO_LEFS     = $(SO_HD)/techlef/$(SO_HDNAME)__nom.tlef $(SO_HD)/lef/$(SO_HDNAME).lef $(SO_OGLEF)
SO_GDSLIBS  = $(SO_HD)/gds/$(SO_HDNAME).gds $(SO_OGGDS)
SO_LIBS     = $(SO_HD)/spice/$(SO_HDNAME).spice $(SO_OGSPICE)
SO_DEF      = $(SO_DIR)/block.def
SO_SRC     := $(ROOT)/block/signoff
SO_PY      := $(PYTHON_EXE)

# run a command, its wall time (s) into $(SO_DIR)/time/<step>
so_timed = @mkdir -p $(SO_DIR)/time; s=$$(date +%s.%N); $(2) && \
    awk -v a=$$s -v b=$$(date +%s.%N) 'BEGIN{printf "%.1f\n", b-a}' > $(SO_DIR)/time/$(1)

.PHONY: signoff signoff_report so-force
stage1: signoff
signoff: $(SO_DIR)/block.drc.txt $(SO_DIR)/block.lvs.txt $(SO_DIR)/block.ar.txt

# what the tests need to run their cases the same way; rewritten only when it changes, so that
# other inputs (another OGLE LEF, another design) rebuild what depends on it
$(SO_DIR)/inputs.env: so-force
	@mkdir -p $(@D)
	@{ echo "SO_TOP='$(SO_TOP)'"; echo "SO_DEF='$(SO_DEF)'"; echo "SO_LEFS='$(SO_LEFS)'"; \
	   echo "SO_GDSLIBS='$(SO_GDSLIBS)'"; echo "SO_LIBS='$(SO_LIBS)'"; \
	   echo "SO_ODB='$(SO_ODB)'"; echo "SO_THREADS='$(SO_THREADS)'"; } > $@.tmp
	@cmp -s $@.tmp $@ && rm $@.tmp || mv $@.tmp $@

$(SO_DIR)/block.gds: $(SO_DEF) $(SO_LEFS) $(SO_OGDONE) $(SO_SRC)/merge_gds.py $(SO_DIR)/inputs.env
	$(call so_timed,merge,$(SO_PY) $(SO_SRC)/merge_gds.py $@ $(SO_DEF) \
	    $(foreach l,$(SO_LEFS),--lef $l) $(foreach g,$(SO_GDSLIBS),--gds $g) > $(SO_DIR)/merge.log)

$(SO_DIR)/block.drc.txt: $(SO_DIR)/block.gds $(SO_SRC)/drc.sh $(SO_SRC)/drc_count.py
	$(call so_timed,drc,$(SO_SRC)/drc.sh $< $(SO_DIR)/block.lyrdb $(SO_THREADS) > $@.tmp) && mv $@.tmp $@

$(SO_DEF) $(SO_DIR)/block_pwr.v &: $(SO_ODB) $(SO_SRC)/from_odb.tcl
	@mkdir -p $(SO_DIR)
	OG_ODB=$(SO_ODB) OG_DEF=$(SO_DEF) OG_VERILOG=$(SO_DIR)/block_pwr.v \
	    openroad -no_init -exit $(SO_SRC)/from_odb.tcl > $(SO_DIR)/from_odb.log 2>&1

$(SO_DIR)/block_ref.v: $(SO_DIR)/block_pwr.v $(SO_SRC)/unescape.tcl
	tclsh $(SO_SRC)/unescape.tcl $< $@ > $(SO_DIR)/unescape.log

$(SO_DIR)/block.lvs.spice: $(SO_DIR)/block.gds $(SO_SRC)/extract.tcl
	rm -rf $(SO_DIR)/ext; mkdir -p $(SO_DIR)/ext
	$(call so_timed,extract,cd $(SO_DIR)/ext && OG_GDS=$< OG_TOP=$(SO_TOP) OG_OUT=$@ \
	    $(MAGIC) $(SO_SRC)/extract.tcl < /dev/null > $(SO_DIR)/extract.log 2>&1)

# netgen writes the report; its verdict is a separate step so that it reads only this report
$(SO_DIR)/block.lvs.rpt: $(SO_DIR)/block.lvs.spice $(SO_DIR)/block_ref.v $(SO_LIBS) $(SO_SRC)/lvs.tcl
	rm -f $@
	$(call so_timed,lvs,OG_LAYOUT=$< OG_REF=$(SO_DIR)/block_ref.v OG_LIBS="$(SO_LIBS)" \
	    OG_TOP=$(SO_TOP) OG_REPORT=$@ \
	    netgen -batch source $(SO_SRC)/lvs.tcl > $(SO_DIR)/lvs.log 2>&1)

# a verdict of FAIL (exit 1) is recorded for test 42 to report; no verdict (exit 2: the report
# missing, empty or not one whole netgen run) stops the build with the reason
$(SO_DIR)/block.lvs.txt: $(SO_DIR)/block.lvs.rpt $(SO_SRC)/lvs_verdict.tcl
	tclsh $(SO_SRC)/lvs_verdict.tcl $< > $@.tmp; rc=$$?; cat $@.tmp; \
	    if [ $$rc -le 1 ]; then mv $@.tmp $@; else rm -f $@.tmp; exit 1; fi

$(SO_DIR)/block.ar.txt: $(SO_DIR)/block.gds $(SO_SRC)/ar_met2.py
	$(call so_timed,ar_met2,$(SO_PY) $(SO_SRC)/ar_met2.py $< $(SO_DIR)/block.ar.tsv > $@.tmp) && mv $@.tmp $@

signoff_report: signoff
	tclsh $(SO_SRC)/report.tcl $(SO_DIR) > $(SO_DIR)/report.md.tmp && mv $(SO_DIR)/report.md.tmp $(SO_DIR)/report.md
	@echo "wrote $(SO_DIR)/report.md"
