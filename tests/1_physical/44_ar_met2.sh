#!/usr/bin/env bash
# ar_met2.py (AR_met2_A, AR_met2_B; reported, not a pass mark) against values computed from the formula
# of SKY130 Process Design Rules, Layers Reference, Table C3, rows AR_met2_A and AR_met2_B, on the shapes of
# small nets (tests/cases/signoff/ar_met2_units.txt): each net's class and both ratios to 1e-6,
# and the summary (nets with a ratio, worst value, count past 0.05 / 0.032).
# Then the block's figures must exist, whole (`make signoff_report` reports them): the
# summary deleted, emptied, cut or garbled must fail.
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

# ar_figures SUMMARY TSV: the block's figures are all there, each line whole, one row a net
ar_figures() {
    [ -e "$1" ] || { echo "FAIL: AR summary $1 missing"; return 1; }
    [ -s "$1" ] || { echo "FAIL: AR summary $1 is empty"; return 1; }
    local nets
    nets=$(awk '$1 == "ar_met2:" && $3 == "nets_with_met2" && NF == 4 { print $4 }' "$1")
    [[ $nets =~ ^[1-9][0-9]*$ ]] || { echo "FAIL: AR summary $1: no block nets with met2 ('$nets')"; return 1; }
    grep -Eq '^AR_met2_A nets (0|[1-9][0-9]* max [0-9.]+ \(.*\) min [0-9.]+ count_ge_0\.05 [0-9]+)$' "$1" \
        || { echo "FAIL: AR summary $1: no whole AR_met2_A line"; return 1; }
    grep -Eq '^AR_met2_B nets (0|[1-9][0-9]* min [0-9.]+ \(.*\) max [0-9.]+ count_le_0\.032 [0-9]+)$' "$1" \
        || { echo "FAIL: AR summary $1: no whole AR_met2_B line"; return 1; }
    [ "$(grep -cv '^ar_met2: \|^AR_met2_[AB] ' "$1")" -eq 0 ] || { echo "FAIL: AR summary $1: line not understood"; return 1; }
    [ "$(($(wc -l < "$2") - 1))" -eq "$nets" ] || { echo "FAIL: AR table $2 does not have the $nets nets of $1"; return 1; }
    echo "AR summary $1: $nets nets with met2"
}
echo "block:"; cat "$so/block.ar.txt"
ar_figures "$so/block.ar.txt" "$so/block.ar.tsv" || fail=1
# the summary deleted, emptied, cut or garbled (cases input_ar_summary_*.sh, on a copy)
source "$OG_ROOT/block/testlib.sh"
cp "$so/block.ar.txt" copy.ar.txt
input_cases ar_summary copy.ar.txt ar_figures copy.ar.txt "$so/block.ar.tsv"
[ "$fails" -eq 0 ] || fail=1
exit $fail
