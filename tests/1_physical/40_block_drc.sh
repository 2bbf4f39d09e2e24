#!/usr/bin/env bash
# Gate: the kit's KLayout deck (FEOL, BEOL and off-grid checks on) reports zero items on the
# merged routed block (built by `make stage1` into build/signoff/og_block). Failing twin: the
# same GDS with its longest met2 wire one 5 nm grid step under m2.1 must report m2.1
# (tests/cases/signoff/drc_block_m2_narrow.txt); the block as built is its twin at the rule.
# The count is believed only as the count of the report it came from: the count or the report
# deleted, emptied or garbled (cases input_drc_*.sh, on copies) must stop the gate.
set -euo pipefail
so=$OG_BUILD/signoff/og_block
src=$OG_ROOT/block/signoff
case=$OG_ROOT/tests/cases/signoff/drc_block_m2_narrow.txt
source "$OG_ROOT/block/testlib.sh"

# drc_items SUMMARY REPORT: the item count of SUMMARY (drc.sh's output), when it is exactly
# what drc_count.py reads from REPORT again
drc_items() {
    [ -e "$1" ] || { echo "FAIL: DRC summary $1 missing"; return 1; }
    [ -s "$1" ] || { echo "FAIL: DRC summary $1 is empty"; return 1; }
    "$PYTHON_EXE" "$src/drc_count.py" "$2" > "$1.recount" 2>&1 || { echo "FAIL: DRC report $2 cannot be read: $(tail -1 "$1.recount")"; return 1; }
    cmp -s "$1" "$1.recount" || { echo "FAIL: DRC summary $1 is not the count of $2"; return 1; }
    local n; n=$(awk '/^drc:/{print $2}' "$1")
    [[ $n =~ ^[0-9]+$ ]] || { echo "FAIL: no item count in $1"; return 1; }
    echo "$n"
}

# the deck ran with its FEOL, BEOL and off-grid groups: their rules are listed in the report
for rule in poly.1a m2.1 m2_OFFGRID; do
    grep -q "<name>$rule</name>" "$so/block.lyrdb" || { echo "FAIL: rule $rule not in the block report"; exit 1; }
done
cat "$so/block.drc.txt"
n=$(drc_items "$so/block.drc.txt" "$so/block.lyrdb") || { echo "$n"; exit 1; }

mkdir -p copy; cp "$so/block.drc.txt" "$so/block.lyrdb" copy/
input_cases drc_summary copy/block.drc.txt drc_items copy/block.drc.txt copy/block.lyrdb
input_cases drc_lyrdb copy/block.lyrdb drc_items copy/block.drc.txt copy/block.lyrdb

read -r _ layer delta < <(grep '^narrow' "$case")
read -r _ want rule < <(grep '^expect' "$case")
"$PYTHON_EXE" "$src/narrow_wire.py" "$so/block.gds" narrow.gds "$layer" "$delta"
"$src/drc.sh" narrow.gds narrow.lyrdb 1 | tee narrow.txt
m=$(awk -v r="$rule" '$1==r{print $2}' narrow.txt)

fail=0
if [ "$n" -ne 0 ]; then echo "FAIL: block has $n DRC items"; fail=1; fi
if [ "$want" != fail ] || [ "${m:-0}" -lt 1 ]; then echo "FAIL: narrowed block shows no $rule"; fail=1; fi
[ "$fails" -eq 0 ] || { echo "FAIL: $fails damaged inputs not caught"; fail=1; }
[ $fail = 0 ] && echo "PASS: block 0 items; narrowed twin ${m} x $rule"
exit $fail
