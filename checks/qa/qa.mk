# Library QA checks on the built views: `make qa` writes build/qa/<cell>.{template,lef,xor}.txt
# and fails if any check fails (after running all); template misses of width.max and met1.other
# pass only while UNMET.md holds their rows word for word. `make qa-unmet` rewrites those rows.
# tests/1_physical/20-22_qa_*.sh run the same checks together with their cases (tests/cases/qa/).
QA_DIR     := $(BUILD)/qa
QA_PY      := $(or $(PYTHON_EXE),python3)

.PHONY: qa qa-unmet
qa-unmet:
	for c in $(CELLS); do v=$(BUILD)/cells/$$c; \
	  $(QA_PY) checks/qa/template_check.py --gds $$v/$$c.gds --netlist $$v/$$c.lvs.spice --cell $$c \
	    --unmet UNMET.md --write-unmet | grep -E '^(UNMET|FAIL)|wrote|template_check'; done

qa:
	@mkdir -p $(QA_DIR); rc=0; \
	for c in $(CELLS); do v=$(BUILD)/cells/$$c; \
	  $(QA_PY) checks/qa/template_check.py --gds $$v/$$c.gds --netlist $$v/$$c.lvs.spice --cell $$c \
	    --unmet UNMET.md >$(QA_DIR)/$$c.template.txt 2>&1 || rc=1; \
	  $(QA_PY) checks/qa/lef_check.py --lef lef/ogle.lef --built $(BUILD)/lef/ogle.lef --cell-lef $$v/$$c.lef \
	    --gds $$v/$$c.gds --cell $$c >$(QA_DIR)/$$c.lef.txt 2>&1 || rc=1; \
	  $(QA_PY) checks/qa/xor_kit.py --gds $$v/$$c.gds --cell $$c >$(QA_DIR)/$$c.xor.txt 2>&1 || rc=1; \
	  tail -qn1 $(QA_DIR)/$$c.template.txt $(QA_DIR)/$$c.lef.txt $(QA_DIR)/$$c.xor.txt; \
	done; exit $$rc

# QA checks on the kit's derived layers (SKY130 design rules, Table C3): checks/qa/derived.tcl
# runs Magic with the kit's technology plus the output style of checks/qa/table_c3.cifout,
# spliced here into a copy (the kit's file is never edited, the copy never committed).
# make qa-derived: every cell; make qa-derived-unmet rewrites the check's rows of UNMET.md;
# make qa-derived-report rewrites reports/qa_<cell>.md from a run.
QA_TECH    := $(QA_DIR)/table_c3.tech
KIT_TECH   := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).tech
QA_DERIVED = OG_CELL=$(1) $(2) OG_MAG=cells/$(1) OG_SPICE=cells/$(1)/$(1).spice OG_TECH=$(QA_TECH) \
	OG_OUT=$(QA_DIR)/$(1).derived $(MAGIC) checks/qa/derived.tcl </dev/null

.PHONY: qa-tech qa-derived qa-derived-unmet qa-derived-report
qa-tech: $(QA_TECH)
stage1: $(QA_TECH)
# The routing terminal's shrink (half the layer's minimum width less one grid step, in nm) is
# written into the style from template.rules and the kit's output grid (its gdsii gridlimit),
# the licon1 cut operation from the kit's gdsii style: the style file holds no number.
$(QA_TECH): checks/qa/table_c3.cifout $(KIT_TECH) template.rules
	@mkdir -p $(@D)
	g=$$(awk '/^style gdsii/{f=1} f && $$1=="gridlimit"{print $$2; exit}' $(KIT_TECH)); \
	[ -n "$$g" ] || { echo "no gdsii gridlimit in $(KIT_TECH)"; exit 1; }; \
	li=$$(echo 'source common/rules.tcl; puts [expr {round([og::r li_width] * 500) - '$$g'}]' | tclsh); \
	m1=$$(echo 'source common/rules.tcl; puts [expr {round([og::r m1_width] * 500) - '$$g'}]' | tclsh); \
	sq=$$(awk '/^style gdsii/{f=1} f && /^ *layer CONT allcont *$$/{getline; sub(/^[ \t]+/, ""); print; exit}' $(KIT_TECH)); \
	case "$$sq" in squares*) ;; *) echo "no licon1 cut operation (layer CONT allcont) in $(KIT_TECH)"; exit 1 ;; esac; \
	sc=$$(awk '/^style gdsii/{f=1} f && $$1=="scalefactor"{sub(/^[ \t]+/, ""); print; exit}' $(KIT_TECH)); \
	[ -n "$$sc" ] || { echo "no gdsii scalefactor in $(KIT_TECH)"; exit 1; }; \
	sed "s/@LI_TERM_SHRINK@/$$li/; s/@M1_TERM_SHRINK@/$$m1/; s/@LICON_SQUARES@/$$sq/; s/@SCALEFACTOR@/$$sc/; s/@GRIDLIMIT@/$$g/" \
	  checks/qa/table_c3.cifout >$@.style; \
	! grep -n '@[A-Z_]*@' $@.style || { echo "a mark of checks/qa/table_c3.cifout left unfilled"; exit 1; }; \
	awk -v f=$@.style '{print} /^cifoutput[ \t]*$$/ && !d {while ((getline l < f) > 0) print l; print ""; d=1}' \
	  $(KIT_TECH) >$@.tmp
	@grep -q '^style table_c3' $@.tmp || { echo "no cifoutput section in $(KIT_TECH)"; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

qa-derived: $(QA_TECH)
	@mkdir -p $(QA_DIR)
	@rc=0; for c in $(CELLS); do \
	  $(call QA_DERIVED,$$c,OG_UNMET=UNMET.md) 2>/dev/null \
	    | grep -E '^(FIND|INFO|PASS|FAIL|UNMET|ERROR|derived_check)' >$(QA_DIR)/$$c.derived.txt; \
	  cat $(QA_DIR)/$$c.derived.txt; grep -q '^derived_check .*, 0 failed' $(QA_DIR)/$$c.derived.txt || rc=1; done; exit $$rc

qa-derived-unmet: $(QA_TECH)
	for c in $(CELLS); do $(call QA_DERIVED,$$c,OG_UNMET=UNMET.md OG_WRITE_UNMET=1) 2>/dev/null \
	  | grep -E '^(PASS|FAIL|UNMET|INFO  --)'; done

qa-derived-report: $(QA_TECH)
	@mkdir -p $(QA_DIR)
	for c in $(CELLS); do $(call QA_DERIVED,$$c,OG_UNMET=UNMET.md) 2>/dev/null \
	  | grep -E '^(FIND|INFO|PASS|FAIL|UNMET|ERROR|derived_check)' >$(QA_DIR)/$$c.derived.txt; \
	  $(QA_PY) checks/qa/derived_report.py $$c $(QA_DIR)/$$c.derived.txt >reports/qa_$$c.md || exit 1; done
