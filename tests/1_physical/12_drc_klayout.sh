#!/usr/bin/env bash
# The kit's KLayout deck (feol, beol, offgrid) on the cell between taps and in the
# abutment array: zero items. The DRC cases' damaged copies must give items where
# their "# expect:" line says so.
set -u
. "$OG_ROOT/tests/lib.sh"
kd() {  # kd GDS TAG -> item count of both contexts summed
    local dir=$OG_RUN/$2 t=0 n
    mkdir -p "$dir"
    $PYTHON_EXE "$OG_ROOT/checks/drc_contexts.py" "$1" "$CELL" "$dir" || { echo x; return; }
    for ctx in tapped array; do
        n=$("$OG_ROOT/checks/klayout_drc.sh" "$dir/${CELL}_$ctx.gds" "drc_$ctx" "$dir/$ctx.lyrdb" | awk '{print $3}')
        [ -n "$n" ] || { echo x; return; }
        t=$((t + n))
    done
    echo $t
}
n=$(kd "$OG_BUILD/cells/$CELL/$CELL.gds" cell)
[ "$n" = 0 ] && ok "$CELL: 0 KLayout items" || bad "$CELL: KLayout '$n'"
for c in "$OG_ROOT"/tests/cases/drc/*.tcl; do
    name=$(basename "$c" .tcl); want=$(expect "$c"); d=$OG_RUN/$name
    damage "$c" "$d" || { bad "$name: damaged copy not made"; continue; }
    (cd "$d" && printf 'load %s\ngds write %s.gds\nquit -noprompt\n' "$CELL" "$CELL" | $MAGIC >/dev/null 2>&1)
    n=$(kd "$d/$CELL.gds" "k_$name")
    case "$want" in
        0)  [ "$n" = 0 ] && ok "$name: 0" || bad "$name: '$n', expected 0" ;;
        ">0") [ "$n" != x ] && [ "$n" -gt 0 ] && ok "$name: $n" || bad "$name: '$n', expected >0" ;;
        *)  bad "$name: no usable '# expect:' line ('$want'): a case without an expectation fails" ;;
    esac
done
finish
