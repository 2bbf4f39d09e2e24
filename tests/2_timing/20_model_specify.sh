#!/usr/bin/env bash
# The committed model's specify section is what char/specify.tcl makes from the Liberty
# (lib/ogle__<corner>.lib where committed, else the stand-in of build/standin/), and the
# check catches a 1 ps edit of the model (tests/cases/cosim/specify_edits.txt) and a 1 ps
# shift of a Liberty table (liberty_shifts.txt); their +0 twins pass.
set -u
R=$OG_ROOT; M=$R/cells/og_sdfso_4/og_sdfso_4.v; C=$R/tests/cases/cosim
export BUILD=$OG_BUILD
fail=0
bad() { echo "FAIL: $*"; fail=1; }
c1=$(awk '$1=="corner"{print $2; exit}' $R/corners.rules)

echo "== committed model"
tclsh $R/char/specify.tcl -check $M || bad "the model's specify section differs from the Liberty (make specify)"
grep -E '^ +// [a-z0-9_]+ from ' $M
grep -q 'STAND-IN' $M && echo "NOTE: some corner still comes from a stand-in Liberty (kit numbers, not this cell's)"
n=$(grep -cE '^ +specparam ' $M)
want=$(( 18 * $(grep -c '^corner' $R/corners.rules) ))
[ "$n" = "$want" ] || bad "$n specparams in the model, want $want (18 a corner)"
# a delay must be a positive number of at least 1 ps: a zero table read would pass the equality
awk -v c="$c1" '$0 ~ "// "c" from"{on=1; next} on && /specparam tpd_/{gsub(";","",$4); if ($4+0 < 0.001) {print "zero delay " $2; bad=1}} on && !/specparam/{on=0} END{exit bad}' $M \
    || bad "a CLK->Q/SO delay of $c1 is below 1 ps"

echo "== cases: model edits ($c1 values)"
k=0
while read -r name delta expect; do
    case "$name" in ''|'#'*) continue;; esac
    k=$((k + 1))
    awk -v c="$c1" -v n="$name" -v d="$delta" '
        $0 ~ "// "c" from" {on=1}
        on && $1=="specparam" && $2==n {v=$4; sub(";","",v); sub(/= .*/, sprintf("= %.3f;", v + d)); on=0}
        {print}' $M > edit_$k.v
    tclsh $R/char/specify.tcl -check edit_$k.v > edit_$k.log; rc=$?
    got=$([ $rc = 0 ] && echo pass || echo fail)
    echo "  $name $delta: $got (want $expect): $(tail -1 edit_$k.log)"
    [ "$got" = "$expect" ] || bad "model edit $name $delta gave $got"
done < $C/specify_edits.txt
[ $k -ge 2 ] || bad "no model-edit cases read"

echo "== cases: Liberty shifts ($c1)"
src=$R/lib/ogle__$c1.lib
[ -f "$src" ] || src=$OG_BUILD/standin/ogle__$c1.lib
k=0
while read -r pin table delta expect; do
    case "$pin" in ''|'#'*) continue;; esac
    k=$((k + 1))
    tclsh $R/checks/cosim/lib_shift.tcl $src shift_$k/ogle__$c1.lib $pin $table $delta || bad "lib_shift $pin $table"
    tclsh $R/char/specify.tcl -lib $c1=shift_$k/ogle__$c1.lib -check $M > shift_$k.log; rc=$?
    got=$([ $rc = 0 ] && echo pass || echo fail)
    echo "  $pin $table $delta: $got (want $expect): $(tail -1 shift_$k.log)"
    [ "$got" = "$expect" ] || bad "Liberty shift $pin $table $delta gave $got"
done < $C/liberty_shifts.txt
[ $k -ge 2 ] || bad "no Liberty-shift cases read"
exit $fail
