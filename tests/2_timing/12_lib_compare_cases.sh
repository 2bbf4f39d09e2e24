#!/usr/bin/env bash
# Cases of the Liberty comparison (char/lib_compare.tcl): tests/cases/liberty/base_tt.lib
# against copies 0.9% off (pass) and 1.1% off (fail) up and down, one delay halved, one
# entry missing, a small time 0.4 ps (pass) and 0.6 ps (fail) off, each with the changed
# copy as the regenerated file and as the committed one.
set -u
cases=$OG_ROOT/tests/cases/liberty
base=$cases/base_tt.lib
bad=0 n=0
while read -r name side expect op; do
    case "$name" in ''|'#'*) continue ;; esac
    tclsh "$cases/mutate.tcl" "$base" "$name.lib" "$op" || { echo "FAIL $name: mutate"; bad=1; continue; }
    if [ "$side" = candidate ]; then ref=$base cand=$name.lib; else ref=$name.lib cand=$base; fi
    tclsh "$OG_ROOT/char/lib_compare.tcl" "$ref" "$cand" >"$name.out" 2>&1
    rc=$?
    got=$([ $rc = 0 ] && echo pass || echo fail)
    [ $rc -le 1 ] || got="error $rc"
    n=$((n + 1))
    if [ "$got" = "$expect" ]; then echo "ok   $name: $got ($(tail -n 1 "$name.out"))"
    else echo "FAIL $name: $got, want $expect"; cat "$name.out"; bad=1; fi
done <"$cases/compare.cases"
[ $n -ge 17 ] || { echo "FAIL: only $n cases"; bad=1; }
exit $bad
