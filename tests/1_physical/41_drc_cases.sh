#!/usr/bin/env bash
# The DRC gate's rule limits on small hand-made layouts (tests/cases/signoff/drc_*.txt but the
# block case): each "expect fail RULE" case one 5 nm step past a rule must report RULE, each
# "expect pass" twin at the rule must report zero items; run through drc.sh as the block is.
set -euo pipefail
src=$OG_ROOT/block/signoff
fail=0 npass=0 nfail=0
for c in "$OG_ROOT"/tests/cases/signoff/drc_*.txt; do
    n=$(basename "$c" .txt)
    # the block case (an edit of the routed block, no boxes) is run by 40_block_drc.sh; any
    # other case without a box, or without an expect line, fails rather than being skipped
    [ "$n" = drc_block_m2_narrow ] && continue
    grep -q '^box' "$c" || { echo "$n: FAIL: no box line"; fail=1; continue; }
    grep -q '^expect \(pass\|fail [A-Za-z0-9._]\+\)$' "$c" || { echo "$n: FAIL: no usable expect line"; fail=1; continue; }
    read -r _ want rule < <(grep '^expect' "$c")
    "$PYTHON_EXE" "$src/case_gds.py" "$c" "$n.gds"
    "$src/drc.sh" "$n.gds" "$n.lyrdb" 1 > "$n.txt"
    total=$(awk '/^drc:/{print $2}' "$n.txt")
    hits=$(awk -v r="${rule:-}" '$1==r{print $2}' "$n.txt")
    echo "$n: expect $want ${rule:-}; got $total items: $(tail -n +2 "$n.txt" | tr '\n' ' ')"
    [ "$want" = pass ] && npass=$((npass + 1)); [ "$want" = fail ] && nfail=$((nfail + 1))
    if [ "$want" = pass ] && [ "$total" -ne 0 ]; then echo "  FAIL: twin at the rule reports items"; fail=1; fi
    if [ "$want" = fail ] && [ "${hits:-0}" -lt 1 ]; then echo "  FAIL: no $rule item"; fail=1; fi
done
if [ $npass -lt 1 ] || [ $nfail -lt 1 ]; then echo "FAIL: $npass passing and $nfail failing cases"; fail=1; fi
exit $fail
