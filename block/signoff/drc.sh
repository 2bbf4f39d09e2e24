#!/usr/bin/env bash
# The kit's KLayout deck (sky130A_mr.drc) on a GDS, with FEOL, BEOL and off-grid checks on
# (all three are off unless set), then its items counted by drc_count.py.
# usage: drc.sh LAYOUT.gds REPORT.lyrdb [THREADS]   -> prints "drc: N items ..."; exit 0 on success
# of the run whatever the count (the gate reads the count).
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
gds=$(realpath "$1"); rpt=$(realpath -m "$2"); thr=${3:-1}
deck=$PDK_ROOT/$PDK/libs.tech/klayout/drc/sky130A_mr.drc
rm -f "$rpt"
# relative report paths land beside the input: both are absolute here
klayout -b -r "$deck" -rd input="$gds" -rd report="$rpt" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr="$thr" >"${rpt%.lyrdb}.log" 2>&1
"$PYTHON_EXE" "$here/drc_count.py" "$rpt"
