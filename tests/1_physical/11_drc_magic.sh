#!/usr/bin/env bash
# Magic DRC (full style) of the cell between taps and in the abutment array: zero.
# Each case in tests/cases/drc makes a damaged copy whose count must match its
# "# expect:" line (0, or >0 for a copy one grid step past a rule).
set -u
. "$OG_ROOT/tests/lib.sh"
# the report goes to the run folder: the cell's source folder is never written to
drc() {  # drc MAGDIR OUTDIR -> prints the total
    OG_CELL=$CELL OG_MAG=$1 OG_OUT=$2 $MAGIC $OG_ROOT/magic/drc.tcl </dev/null 2>&1 \
        | sed -n 's/^DRC total //p'
}
n=$(drc "$OG_ROOT/cells/$CELL" "$OG_RUN/cell")
[ "$n" = 0 ] && ok "$CELL: 0 Magic DRC errors" || bad "$CELL: Magic DRC '$n'"
for c in "$OG_ROOT"/tests/cases/drc/*.tcl; do
    name=$(basename "$c" .tcl); want=$(expect "$c"); d=$OG_RUN/$name
    damage "$c" "$d" || { bad "$name: damaged copy not made"; continue; }
    n=$(drc "$d" "$d")
    case "$want" in
        0)  [ "$n" = 0 ] && ok "$name: 0" || bad "$name: '$n', expected 0" ;;
        ">0") [ -n "$n" ] && [ "$n" -gt 0 ] && ok "$name: $n" || bad "$name: '$n', expected >0" ;;
        *)  bad "$name: no usable '# expect:' line ('$want'): a case without an expectation fails" ;;
    esac
done
finish
