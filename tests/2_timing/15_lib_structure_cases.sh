#!/usr/bin/env bash
# Cases of the Liberty structure check (char/lib_check.tcl): tests/cases/liberty/base_tt.lib
# passes, and so does a twin with the area changed in its last digit; each copy broken in
# one convention (SO untagged, Q tagged, a threshold, a unit, an index value, a pg_pin, a
# power pin, the ff, a missing arc, a delay falling with load, a leakage state) fails.
set -u
cases=$OG_ROOT/tests/cases/liberty
base=$cases/base_tt.lib
# the width the base was characterised with, from its own area: the case must not depend on
# the layout the cell has now
h=$(awk '$1=="cell_height"{print $2}' "$OG_ROOT/template.rules")
width=$(awk -v h="$h" '$1=="area" && $2==":" {sub(";", "", $3); printf "%.6f", $3 / h; exit}' "$base")
[ -n "$width" ] && [ -n "$h" ] || { echo "FAIL: no area in $base or no cell_height"; exit 1; }
bad=0 n=0
while read -r name expect op; do
    case "$name" in ''|'#'*) continue ;; esac
    tclsh "$cases/mutate.tcl" "$base" "$name.lib" "$op" || { echo "FAIL $name: mutate"; bad=1; continue; }
    tclsh "$OG_ROOT/char/lib_check.tcl" tt_025C_1v80 "$name.lib" -width $width -cells og_sdfso_4 >"$name.out" 2>&1
    rc=$?
    got=$([ $rc = 0 ] && echo pass || echo fail)
    [ $rc -le 1 ] || got="error $rc"
    n=$((n + 1))
    if [ "$got" = "$expect" ]; then echo "ok   $name: $got ($(grep -m1 MISS "$name.out" || tail -n 1 "$name.out"))"
    else echo "FAIL $name: $got, want $expect"; cat "$name.out"; bad=1; fi
done <"$cases/structure.cases"
[ $n -ge 20 ] || { echo "FAIL: only $n cases"; bad=1; }
exit $bad
