#!/usr/bin/env bash
# The Verilog model against the golden truth table (tests/cases/cosim/truth.txt), with and
# without power pins. Cases that must fail: the table with one wrong row (exactly one
# failure) and two broken copies of the model (mux swapped, SO inverted).
set -u
R=$OG_ROOT; M=$R/cells/og_sdfso_4/og_sdfso_4.v; C=$R/tests/cases/cosim; TB=$R/checks/cosim/truth_tb.v
fail=0
bad() { echo "FAIL: $*"; fail=1; }
rows=$(grep -cE '^[01x] ' $C/truth.txt)
unpowered=$(grep -cE '^0 ' $C/truth.txt)
# run MODEL TABLE DEFINES... -> prints the truth line; sets F (failures) and N (rows run)
run() {
    local model=$1 table=$2; shift 2
    iverilog -gspecify "$@" -o tb.vvp $TB $model 2> iverilog.log || { cat iverilog.log; bad "compile $model $*"; F=-1; N=0; return; }
    local out; out=$(vvp -n tb.vvp +table=$table | grep -v '\$finish')
    echo "$out" | sed 's/^/    /'
    F=$(echo "$out" | sed -n 's/^truth: .* failures \([0-9]*\) .*/\1/p')
    N=$(echo "$out" | sed -n 's/^truth: rows [0-9]* run \([0-9]*\) .*/\1/p')
    [ -n "$F" ] || { bad "no truth line"; F=-1; N=0; }
}
for pp in "" -DUSE_POWER_PINS; do
    echo "== golden table ${pp:-(no power pins)}"
    run $M $C/truth.txt $pp
    want=$rows; [ -z "$pp" ] && want=$((rows - unpowered))
    [ "$F" = 0 ] || bad "model fails the truth table $pp"
    [ "$N" = "$want" ] || bad "$N rows run, want $want"
    echo "== case: one wrong row ${pp}"
    run $M $C/truth_one_wrong.txt $pp
    [ "$F" = 1 ] || bad "the wrong row gave $F failures, want 1"
done
for s in $C/model_*.sed; do
    echo "== case: $(basename $s .sed)"
    sed -f $s $M > mutant.v
    cmp -s $M mutant.v && { bad "$(basename $s) changed nothing"; continue; }
    run mutant.v $C/truth.txt -DUSE_POWER_PINS
    [ "$F" -gt 0 ] || bad "broken model $(basename $s) passes the truth table"
done
exit $fail
