#!/usr/bin/env bash
# The Liberty-side gates on an input that is missing, empty, or cut in the middle (its first
# half): each must stop with a non-zero exit and a message naming what is wrong, never give a
# verdict on nothing, and never hang (a cut file once sent a parser into an endless loop).
# Gates: the Liberty compare (committed and regenerated side) and structure check
# (char/lib_compare.tcl, char/lib_check.tcl), the datasheet writer, the comparison report
# (Liberty folder and GDS), and the cross-check compare (its simulation file, a simulation
# with no checks, a cut Liberty). The model's specify check has its own (20_model_specify).
set -u
. "$OG_ROOT/tests/lib.sh"
R=$OG_ROOT; c1=$(awk '$1=="corner"{print $2; exit}' "$R/corners.rules")
L=$R/lib/ogle__$c1.lib; G=$OG_BUILD/cells/$CELL/$CELL.gds
cd "$OG_RUN"
[ -s "$L" ] || { bad "no committed Liberty $L"; finish; exit; }
: > empty.lib; head -c $(( $(wc -c < "$L") / 2 )) "$L" > cut.lib
expect_broken() {  # LABEL PATTERN CMD... : non-zero exit (within 120 s) and PATTERN in the output
    local label=$1 pat=$2; shift 2
    out=$(timeout 120 "$@" 2>&1); rc=$?
    if [ $rc -ne 0 ] && [ $rc -ne 124 ] && grep -qE "$pat" <<<"$out"; then ok "$label: exit $rc, '$(grep -m1 -oE "$pat" <<<"$out" | head -1)'"
    else bad "$label: exit $rc$([ $rc = 124 ] && echo ' (timed out)'), no /$pat/ in: $(tail -3 <<<"$out" | tr '\n' ';' | cut -c1-300)"; fi
}
msg="couldn't open|no such file|expected one library group|not closed|file cut|unterminated|ends inside"
for k in none empty cut; do
    f=$k.lib
    expect_broken "lib_compare, $k regenerated Liberty" "$msg" tclsh "$R/char/lib_compare.tcl" "$L" "$f"
    expect_broken "lib_compare, $k committed Liberty" "$msg" tclsh "$R/char/lib_compare.tcl" "$f" "$L"
    expect_broken "lib_check, $k Liberty" "$msg" tclsh "$R/char/lib_check.tcl" "$c1" "$f"
    expect_broken "datasheet, $k Liberty" "$msg" tclsh "$R/checks/datasheet/datasheet.tcl" "$CELL" ds_$k.md "$R/lef/ogle.lef" "$f"
    # the report reads every corner's Liberty from one folder: the first corner's is broken
    mkdir -p "libdir_$k"; cp "$R"/lib/ogle__*.lib "libdir_$k/"; rm -f "libdir_$k/ogle__$c1.lib"
    [ $k = none ] || cp "$f" "libdir_$k/ogle__$c1.lib"
    expect_broken "report, $k Liberty" "unusable input: .*(No such file|no cell|file cut|ends inside|not closed)" \
        "$PYTHON_EXE" "$R/checks/report/report.py" check --gds "$G" --libdir "libdir_$k"
done
expect_broken "report, missing GDS" "unusable input: .*none.gds" "$PYTHON_EXE" "$R/checks/report/report.py" check --gds none.gds
: > empty.json
printf '{"cell": "%s", "netlist": "x", "checks": [{"name": "a"' "$CELL" > cut.json
printf '{"cell": "%s", "netlist": "x", "checks": []}' "$CELL" > nochecks.json
printf '{"cell": "%s", "netlist": "x", "checks": [{"name": "a", "measured": 1, "tol_rel": 0.05, "tol_abs": 0, "loc": {}}]}' "$CELL" > one.json
for j in none empty cut nochecks; do
    expect_broken "crosscheck compare, $j simulation file" "unusable input \\($j.json" \
        "$PYTHON_EXE" "$R/checks/crosscheck/compare.py" $j.json "$L"
done
expect_broken "crosscheck compare, cut Liberty" "unusable input .*file cut" "$PYTHON_EXE" "$R/checks/crosscheck/compare.py" one.json cut.lib
finish
