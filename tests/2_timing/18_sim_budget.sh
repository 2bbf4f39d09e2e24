#!/usr/bin/env bash
# Simulation budget of each cell at each corner (char/sim_budget.py against the 'budget' row
# of char/cells.rules): the characterisation's simulations and time points (run.info) and
# the cross-check's runs (measured.json) of this build, counts rather than seconds. Then the
# checker on edited copies: each count at its budget passes and one past it fails, one corner
# over while the other is within, and missing or garbled inputs stop it (exit 2).
set -u
. "$OG_ROOT/tests/lib.sh"
R=$OG_ROOT; cd "$OG_RUN"
read -r bs bt br < <(awk -v c="$CELL" '$1==c && $2=="budget"{print $3, $4, $5}' "$R/char/cells.rules")
[ -n "${br:-}" ] || { bad "no budget row for $CELL in char/cells.rules"; finish; exit; }
chk() { "$PYTHON_EXE" "$R/char/sim_budget.py" "$CELL" "$@"; }
corners=$(awk '$1=="corner"{print $2}' "$R/corners.rules")
for c in $corners; do
    out=$(chk $c "$OG_BUILD/char/$c/run.info" "$OG_BUILD/crosscheck/$c/measured.json"); rc=$?
    echo "$out"
    [ $rc -eq 0 ] && ok "$c within budget" || bad "$c: exit $rc"
done
# edited copies: run.info with SIMS and STEPS, measured.json with RUNS
mk() {  # NAME SIMS STEPS RUNS
    printf 'netlists x\nsimulations %s\nseconds 1\nsteps %s\n' "$2" "$3" > "$1.info"
    printf '{"cell": "%s", "runs": %s, "checks": []}' "$CELL" "$4" > "$1.json"
}
want() {  # LABEL RC NAME [CORNER]
    out=$(chk "${4:-tt}" "$3.info" "$3.json" 2>&1); rc=$?
    [ $rc -eq "$2" ] && ok "$1: exit $rc" || bad "$1: exit $rc, want $2: $(tr '\n' ';' <<<"$out")"
}
mk at $bs $bt $br;                 want "every count at its budget" 0 at
mk sims $((bs + 1)) $bt $br;       want "simulations one past" 1 sims
mk steps $bs $((bt + 1)) $br;      want "time points one past" 1 steps
mk runs $bs $bt $((br + 1));       want "cross-check runs one past" 1 runs
# one corner over, the other within: the loop above fails on the first alone
n=0; for k in sims at; do chk c_$k "$k.info" "$k.json" >/dev/null; n=$((n + $?)); done
[ $n -eq 1 ] && ok "one corner over, one within: one failure" || bad "one corner over: $n failures"
# unusable inputs
want "no run.info" 2 none
mk g $bs $bt $br; sed -i 's/^simulations .*/simulations many/' g.info; want "garbled simulations" 2 g
mk h $bs $bt $br; sed -i '/^steps/d' h.info; want "no steps line" 2 h
mk j $bs $bt $br; : > j.json; want "empty measured.json" 2 j
mk k $bs $bt $br; printf '{"cell": "%s", "checks": []}' "$CELL" > k.json; want "no run count" 2 k
finish
