#!/usr/bin/env bash
# One pin order across og_sdfso_4's views (checks/pin_order.sh): the schematic, the built
# LVS, CDL and R+C netlists and LEF, the committed library LEF, the Verilog model and both
# Liberty files. Then each case of tests/cases/pin_order (a sed script applied to
# a copy of one view) must give its "# expect:" verdict: pass, fail (exit 1) or broken
# (exit 2: unreadable input); and a missing view must stop the check (exit 2).
set -u
. "$OG_ROOT/tests/lib.sh"
sch=$OG_ROOT/cells/$CELL/$CELL.spice
v=$OG_BUILD/cells/$CELL
declare -A view=([cdl]=$v/$CELL.cdl [lef]=$OG_ROOT/lef/ogle.lef [v]=$OG_ROOT/cells/$CELL/$CELL.v
                 [lib]=$OG_ROOT/lib/ogle__tt_025C_1v80.lib)
check() { "$OG_ROOT/checks/pin_order.sh" "$CELL" "$sch" "$@"; }
check $v/$CELL.lvs.spice $v/$CELL.cdl $v/$CELL.rcx.spice $v/$CELL.lef "$OG_ROOT/lef/ogle.lef" \
    "$OG_ROOT/cells/$CELL/$CELL.v" "$OG_ROOT"/lib/ogle__*.lib >"$OG_RUN/views.txt" 2>&1
rc=$?; cat "$OG_RUN/views.txt"
[ $rc -eq 0 ] && ok "all views in the schematic's order" || bad "views (exit $rc)"
ls "$OG_ROOT"/lib/ogle__*.lib >/dev/null 2>&1 || bad "no Liberty file"
check "$OG_RUN/none.lef" >/dev/null 2>&1; rc=$?
[ $rc -eq 2 ] && ok "missing view: exit 2" || bad "missing view: exit $rc, expected 2"
for c in "$OG_ROOT"/tests/cases/pin_order/*.sed; do
    name=$(basename "$c" .sed); want=$(expect "$c"); kind=$(sed -n 's/^# target: *//p' "$c" | head -1)
    src=${view[$kind]:-}
    [ -n "$src" ] || { bad "$name: unknown target '$kind'"; continue; }
    copy=$OG_RUN/$name.${src##*.}
    sed -f "$c" "$src" >"$copy" || { bad "$name: sed failed"; continue; }
    cmp -s "$copy" "$src" && { bad "$name: the copy equals the view (the edit did not take)"; continue; }
    check "$copy" >"$OG_RUN/$name.txt" 2>&1; rc=$?
    case $rc in 0) got=pass ;; 1) got=fail ;; 2) got=broken ;; *) got="exit $rc" ;; esac
    [ "$got" = "$want" ] && ok "$name: $got" || bad "$name: $got, expected $want: $(tr '\n' ';' <"$OG_RUN/$name.txt")"
done
finish
