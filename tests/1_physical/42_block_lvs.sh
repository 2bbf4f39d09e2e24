#!/usr/bin/env bash
# Gate: netgen finds the Magic extraction of the merged block and the routed Verilog (power pins,
# hd cells as the kit's SPICE subcircuits, og_sdfso_4 as its schematic) to "match uniquely", with
# no property errors and no "failed to match" (netgen exits 0 whatever it finds).
# Failing case: the same netlist with two nets swapped at one instance
# (tests/cases/signoff/lvs_swap.txt); its twin is the real netlist, both run here the same way.
# The verdict's reading of reports is checked on hand-made report texts (lvs_verdict_*.txt).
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
if lvs "$so/block_ref.v" real; then :; else echo "FAIL: real netlist does not match"; fail=1; fi

read -r _ cell p1 p2 < <(grep '^swap' "$cases/lvs_swap.txt")
tclsh "$src/swap_nets.tcl" "$so/block_ref.v" swap.v "$cell" "$p1" "$p2"
if lvs swap.v swap; then echo "FAIL: swapped netlist passes"; fail=1; fi

for c in "$cases"/lvs_verdict_*.txt; do
    want=$(awk '$1=="#" && $2=="expect"{print $3; exit}' "$c")
    if tclsh "$src/lvs_verdict.tcl" "$c" > v.txt; then got=pass; else got=fail; fi
    echo "$(basename "$c"): expect $want, got $got ($(cat v.txt))"
    [ "$got" = "$want" ] || fail=1
done
exit $fail
