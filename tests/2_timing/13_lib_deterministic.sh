#!/usr/bin/env bash
# Determinism of the characterisation: the tt corner characterised again here, in a run
# folder of its own and pinned to one core (taskset), must give a Liberty byte-identical to
# build/lib/ogle__tt_025C_1v80.lib from `make stage2` (same netlist), which make ran with
# as many jobs as the machine has cores (tests/run): two runs, one and several jobs. One
# corner only: a full run costs minutes (run.info).
set -eu
c=tt_025C_1v80
first=$OG_BUILD/lib/ogle__$c.lib
[ -s "$first" ] || { echo "FAIL: no $first (make stage2)"; exit 1; }
net=$(sed -n 's/^netlists og_sdfso_4 //p' "$OG_BUILD/char/$c/run.info")
[ -s "$net" ] || { echo "FAIL: netlist '$net' of the first run is gone"; exit 1; }
command -v taskset >/dev/null || { echo "FAIL: no taskset to pin the run to one core"; exit 1; }
one=$(taskset -pc $$ | sed 's/.*: *//; s/[,-].*//')
taskset -c "$one" tclsh "$OG_ROOT/char/characterise.tcl" -corner $c -out "$OG_RUN/again.lib" -run "$OG_RUN/run" \
    -netlist "og_sdfso_4=$net" >char.log 2>&1 || { tail -n 30 char.log; exit 1; }
tail -n 1 char.log
cmp "$first" "$OG_RUN/again.lib"
echo "byte-identical (second run on core $one alone): $(wc -c <"$first") bytes, $(grep -c . "$first") lines"
