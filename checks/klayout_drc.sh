#!/usr/bin/env bash
# The kit's KLayout deck (feol, beol and offgrid on) on a GDS; prints the item count of
# its report and exits 1 when it is not zero. The deck lists every category even when
# empty, so the items are what counts.
# Usage: klayout_drc.sh IN.gds TOPCELL REPORT.lyrdb
set -u
gds=$1 top=$2 report=$3
command -v klayout >/dev/null 2>&1 || { echo "missing tool: klayout"; exit 2; }
deck=$PDK_ROOT/$PDK/libs.tech/klayout/drc/sky130A_mr.drc
[ -f "$deck" ] || { echo "nokit: no KLayout deck at $deck"; exit 3; }
[ -s "$gds" ] || { echo "missing or empty GDS: $gds"; exit 2; }
klayout -b -r "$deck" -rd input="$gds" -rd top_cell="$top" -rd report="$report" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 >"$report.log" 2>&1
[ -s "$report" ] || { echo "no report from the deck on $gds: $(grep -m1 -i 'error' "$report.log")"; exit 2; }
n=$(grep -c '<item>' "$report")
echo "klayout_drc $top $n"
[ "$n" -eq 0 ]
