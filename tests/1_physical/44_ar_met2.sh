#!/usr/bin/env bash
# ar_met2.py (AR_met2_A, AR_met2_B; reported, not a pass mark) against values worked out from the shapes of
# small nets (tests/cases/signoff/ar_met2_units.txt): each net's class and both ratios to 1e-6,
# and the summary (nets with a ratio, worst value, count past 0.05 / 0.032).
# Then the block's figures must exist (they are reported in block/signoff/report.md).
set -euo pipefail
so=$OG_BUILD/signoff/og_block
src=$OG_ROOT/block/signoff
case=$OG_ROOT/tests/cases/signoff/ar_met2_units.txt
"$PYTHON_EXE" "$src/case_gds.py" "$case" units.gds
"$PYTHON_EXE" "$src/ar_met2.py" units.gds units.tsv | tee units.txt
cat units.tsv
fail=0
near() { awk -v a="$1" -v b="$2" 'BEGIN{ if (a == b) exit 0; if (a == "-" || b == "-") exit 1;
                                         d = a - b; exit !(d < 1e-6 && d > -1e-6) }'; }
n=0
while read -r _ net cls a b; do
    n=$((n + 1))
    read -r gcls ga gb < <(awk -F'\t' -v n="$net" '$1==n{print $2, $3, $4}' units.tsv)
    if [ "${gcls:-}" = "$cls" ] && near "$ga" "$a" && near "$gb" "$b"; then
        echo "ok   $net $cls A $ga B $gb"
    else
        echo "FAIL $net: expected $cls A $a B $b, got ${gcls:-none} A ${ga:-} B ${gb:-}"; fail=1
    fi
done < <(grep '^expect ' "$case" | grep -v '^expect summary')
[ $n -ge 5 ] || { echo "FAIL: only $n expected nets"; fail=1; }

read -r _ _ an amax acnt bn bmin bcnt < <(grep '^expect summary' "$case")
read -r gan gamax gacnt < <(awk '$1=="AR_met2_A"{print $3, $5, $NF}' units.txt)
read -r gbn gbmin gbcnt < <(awk '$1=="AR_met2_B"{print $3, $5, $NF}' units.txt)
if [ "$gan" = "$an" ] && near "$gamax" "$amax" && [ "$gacnt" = "$acnt" ] &&
   [ "$gbn" = "$bn" ] && near "$gbmin" "$bmin" && [ "$gbcnt" = "$bcnt" ]; then
    echo "ok   summary"
else
    echo "FAIL summary: expected A $an $amax $acnt B $bn $bmin $bcnt, got A $gan $gamax $gacnt B $gbn $gbmin $gbcnt"; fail=1
fi

echo "block:"; cat "$so/block.ar.txt"
nets=$(awk '$1=="ar_met2:"{print $4}' "$so/block.ar.txt")
[ "${nets:-0}" -gt 0 ] || { echo "FAIL: no block nets with met2"; fail=1; }
exit $fail
