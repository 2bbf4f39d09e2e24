#!/usr/bin/env bash
# Two builds give the same views: Magic's views of the cell made again here, in a run
# folder of its own, must equal the build's byte for byte (LVS and R+C netlists, LEF), so
# that two runs of the characterisation start from the same netlist. Magic orders the
# coupling capacitors differently from run to run; magic/extract.tcl rewrites them in one
# order, and this test fails if that order is lost.
set -u
. "$OG_ROOT/tests/lib.sh"
v=$OG_BUILD/cells/$CELL
OG_CELL=$CELL OG_SRC=$OG_ROOT/cells/$CELL OG_OUT=$OG_RUN/again $MAGIC "$OG_ROOT/magic/views.tcl" </dev/null >views.log 2>&1 \
    || { bad "views again: $(tail -3 views.log | tr '\n' ';')"; finish; exit; }
for f in $CELL.lvs.spice $CELL.rcx.spice $CELL.lef; do
    [ -s "$v/$f" ] || { bad "no $v/$f"; continue; }
    cmp -s "$v/$f" "$OG_RUN/again/$f" && ok "$f: byte-identical in a second run" || bad "$f differs between two runs"
done
n=$(grep -c '^C' "$OG_RUN/again/$CELL.rcx.spice")
[ "$n" -gt 0 ] && ok "$n capacitors in the R+C netlist" || bad "no capacitor in the R+C netlist"
finish
