#!/usr/bin/env bash
# The model's timing checks fire in Icarus: for every corner, each case of
# tests/cases/cosim/violations.txt moves D, SI, SE or a CLK pulse 1 ps inside a setup,
# hold or width limit (Q and SO must turn X, with a message) or 1 ps outside (they must
# not; a met setup stores the new value). The same cases on a copy of the model with
# the checks compiled out (tests/cases/cosim/checks_left_out.sed, a deliberate test bug)
# must go wrong on every inside case.
set -u
R=$OG_ROOT; M=$R/cells/og_sdfso_4/og_sdfso_4.v; CASES=$R/tests/cases/cosim/violations.txt
fail=0
bad() { echo "FAIL: $*"; fail=1; }
inside=$(grep -cE '^(setup|hold|width) .* inside ' $CASES)
[ "$inside" -ge 14 ] || bad "only $inside inside cases"
for c in $(awk '$1=="corner"{print $2}' $R/corners.rules); do
    echo "== $c"
    tclsh $R/checks/cosim/violation.tcl $M $c $CASES run_$c > $c.log; rc=$?
    cat $c.log
    [ $rc = 0 ] || bad "timing checks of $c"
    grep -q "violation cases: $c: $(grep -cE '^(setup|hold|width) ' $CASES) run 0 wrong" $c.log || bad "not every case of $c ran clean"
done
c1=$(awk '$1=="corner"{print $2; exit}' $R/corners.rules)
echo "== case: the checks left out ($c1)"
sed -f $R/tests/cases/cosim/checks_left_out.sed $M > checks_left_out.v
[ "$(diff $M checks_left_out.v | grep -c '^>')" = 1 ] || bad "checks_left_out.sed did not change exactly one line of the model"
tclsh $R/checks/cosim/violation.tcl checks_left_out.v $c1 $CASES run_off > off.log; rc=$?
tail -1 off.log
[ $rc = 1 ] || bad "without the checks the cases still pass"
grep -q "run $inside wrong" off.log || bad "without the checks, not exactly the $inside inside cases went wrong"
exit $fail
