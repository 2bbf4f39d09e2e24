#!/usr/bin/env bash
# Gate: netgen finds the Magic extraction of the merged block and the routed Verilog (power pins,
# hd cells as the kit's SPICE subcircuits, og_sdfso_4 as its schematic) to "match uniquely", with
# no property errors and no "failed to match" (netgen exits 0 whatever it finds).
# Failing case: the same netlist with two nets swapped at one instance
# (tests/cases/signoff/lvs_swap.txt); its twin is the real netlist, both run here the same way.
# The verdict's reading of reports is checked on hand-made report texts (lvs_verdict_*.txt),
# and the build's verdict step on the block's report deleted, emptied or garbled.
set -euo pipefail
so=$OG_BUILD/signoff/og_block
src=$OG_ROOT/block/signoff
cases=$OG_ROOT/tests/cases/signoff
source "$so/inputs.env"
fail=0

lvs() {   # REF.v NAME -> verdict line; exit status of the verdict
    OG_LAYOUT=$so/block.lvs.spice OG_REF=$1 OG_LIBS="$SO_LIBS" OG_TOP=$SO_TOP OG_REPORT=$PWD/$2.rpt \
        netgen -batch source "$src/lvs.tcl" > "$2.log" 2>&1
    tclsh "$src/lvs_verdict.tcl" "$2.rpt"
}

echo "build: $(cat "$so/block.lvs.txt")"
grep -qx 'LVS PASS: Final result: Circuits match uniquely\.' "$so/block.lvs.txt" || { echo "FAIL: the build's verdict is not a pass"; fail=1; }
if lvs "$so/block_ref.v" real; then :; else echo "FAIL: real netlist does not match"; fail=1; fi

# the swapped netlist must fail on a verdict read from a whole report (exit 1), not for want of one
read -r _ cell p1 p2 < <(grep '^swap' "$cases/lvs_swap.txt")
tclsh "$src/swap_nets.tcl" "$so/block_ref.v" swap.v "$cell" "$p1" "$p2"
rc=0; lvs swap.v swap || rc=$?
if [ $rc -ne 1 ]; then echo "FAIL: swapped netlist: verdict exit $rc, want 1 (LVS FAIL)"; fail=1; fi

for c in "$cases"/lvs_verdict_*.txt; do
    want=$(awk '$1=="#" && $2=="expect"{print $3; exit}' "$c")
    rc=0; tclsh "$src/lvs_verdict.tcl" "$c" > v.txt || rc=$?
    case $rc in 0) got=pass ;; 1) got=fail ;; *) got="no verdict" ;; esac
    echo "$(basename "$c"): expect $want, got $got ($(cat v.txt))"
    [ "$got" = "$want" ] || fail=1
done

# the build's verdict step (signoff.mk) on a copy of the report, deleted, emptied or garbled
# (cases input_lvs_report_*.sh): make must stop with the reason, not record a verdict
source "$OG_ROOT/block/testlib.sh"
mkdir -p so; cp "$so/block.lvs.rpt" so/
verdict() {
    rm -f so/block.lvs.txt
    make -C "$OG_ROOT" --no-print-directory BUILD="$PWD/mk" SO_DIR="$PWD/so" -o "$PWD/so/block.lvs.rpt" "$PWD/so/block.lvs.txt" 2>&1 \
        | grep -v '^tclsh\|^ *if \['
    local rc=${PIPESTATUS[0]}
    if [ $rc -ne 0 ] && [ -e so/block.lvs.txt ]; then echo "a verdict was recorded: $(cat so/block.lvs.txt)"; return 0; fi
    return $rc
}
expect pass "verdict step on a copy of the report" verdict
input_cases lvs_report so/block.lvs.rpt verdict
[ "$fails" -eq 0 ] || fail=1
exit $fail
