#!/usr/bin/env bash
# Gate: the kit's KLayout deck (FEOL, BEOL and off-grid checks on) reports zero items on the
# merged routed block (built by `make stage1` into build/signoff/og_block). Failing twin: the
# same GDS with its longest met2 wire one 5 nm grid step under m2.1 must report m2.1
# (tests/cases/signoff/drc_block_m2_narrow.txt); the block as built is its twin at the rule.
set -euo pipefail
so=$OG_BUILD/signoff/og_block
src=$OG_ROOT/block/signoff
case=$OG_ROOT/tests/cases/signoff/drc_block_m2_narrow.txt

# the deck ran with its FEOL, BEOL and off-grid groups: their rules are listed in the report
for rule in poly.1a m2.1 m2_OFFGRID; do
    grep -q "<name>$rule</name>" "$so/block.lyrdb" || { echo "FAIL: rule $rule not in the block report"; exit 1; }
done
cat "$so/block.drc.txt"
n=$(awk '/^drc:/{print $2}' "$so/block.drc.txt")
[ -n "$n" ] || { echo "FAIL: no item count"; exit 1; }

read -r _ layer delta < <(grep '^narrow' "$case")
read -r _ want rule < <(grep '^expect' "$case")
"$PYTHON_EXE" "$src/narrow_wire.py" "$so/block.gds" narrow.gds "$layer" "$delta"
"$src/drc.sh" narrow.gds narrow.lyrdb 1 | tee narrow.txt
m=$(awk -v r="$rule" '$1==r{print $2}' narrow.txt)

fail=0
if [ "$n" -ne 0 ]; then echo "FAIL: block has $n DRC items"; fail=1; fi
if [ "$want" != fail ] || [ "${m:-0}" -lt 1 ]; then echo "FAIL: narrowed block shows no $rule"; fail=1; fi
[ $fail = 0 ] && echo "PASS: block 0 items; narrowed twin ${m} x $rule"
exit $fail
