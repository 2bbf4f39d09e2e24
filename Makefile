# OGLE: every view is rebuilt from source into build/; committed LEF and Liberty
# are compared with the rebuilt ones by the tests.
#   make all    library views, Liberty and the routed block
#   make test   the test stages (tests/run), stopping at the first that fails
SHELL   := /bin/bash
ROOT    := $(abspath .)
BUILD   ?= $(ROOT)/build
CELLS   := og_sdfso_4
CORNERS := $(shell awk '$$1=="corner"{print $$2}' corners.rules)
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc
export ROOT BUILD

.PHONY: all test views lef lib block stage1 stage2 kit clean fixtures
all: views lib block

# Stage 1 of the tests: the central cell's physical views and the routed block.
# Stage 2: sequential cells with their Liberty arcs.
# Each fragment below adds what its tests need to stage1 or stage2.
stage1: views
stage2: lib

test:
	tests/run

# Every build starts by naming the kit; an unknown one stops here ('nokit').
kit:
	@tclsh common/kit.tcl >/dev/null

views lef lib block stage1 stage2: kit

clean:
	rm -rf $(BUILD)

# Copies of the reference documents the project cites, into tests/fixtures/ (tests/fixtures.list
# names each by title; the reference folder sits beside the repository, or OG_REFERENCE=DIR),
# and of the specification.
fixtures:
	tests/fixtures.sh

include $(sort $(wildcard magic/*.mk char/*.mk block/*.mk checks/*.mk checks/*/*.mk))
