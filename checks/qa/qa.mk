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
