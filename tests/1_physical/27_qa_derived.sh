#!/usr/bin/env bash
# QA checks on the kit's derived layers (checks/qa/derived.tcl: SKY130 design rules, Table C3
# (Layers Definitions), computed by Magic): every cell of cells/ as committed must pass, a miss
# counting only while UNMET.md holds its row word for word; each cell's report
# (reports/qa_<cell>.md) must be the one a run writes now; and each case of
# tests/cases/qa_derived (a damaged copy made by magic/damage.tcl, or a damaged input named by
# its "# input:" line) must end as its "# expect:" line says: fail, pass (either with the text
# of its "# finding:" on a line of the check's), or error (the check stops: a garbled input
# never passes).
set -u
. "$OG_ROOT/tests/lib.sh"
TECH=$OG_BUILD/qa/table_c3.tech
KIT_TECH=$PDK_ROOT/$PDK/libs.tech/magic/$PDK.tech
cases=$OG_ROOT/tests/cases/qa_derived
# derived MAGDIR SPICE TECH OUT CHECKS [UNMET] -> the check's lines; its exit status (CHECKS
# empty: every check built, and UNMET.md's rows judged for staleness)
derived() {
    env OG_CELL="$CELL" OG_MAG="$1" OG_SPICE="$2" OG_TECH="$3" OG_OUT="$4" ${5:+OG_CHECKS="$5"} ${6:+OG_UNMET=$6} \
        $MAGIC "$OG_ROOT/checks/qa/derived.tcl" </dev/null 2>&1 \
        | grep -E '^(FIND|INFO|PASS|FAIL|UNMET|ERROR|derived_check)'
    return "${PIPESTATUS[0]}"
}
field() { sed -n "s/^# $1: *//p" "$2" | head -1; }
[ -s "$TECH" ] || bad "no $TECH: the technology with the table_c3 style is not built (make qa-tech)"
# the checks built (derived.tcl's default list): each must give every cell a verdict
all="Q1 Q3 Q4 Q6 Q2 Q5"
# the definitions the output style implements read as the committed copy of Table C3 holds them
fixture=$OG_ROOT/tests/fixtures/sky130_design_rules_table_c3.txt
nd=0
while IFS='|' read -r n t; do
    n=$(echo $n); t=$(sed 's/^ *//; s/ *$//' <<<"$t"); nd=$((nd + 1))
    grep -qF "| $n | $t |" "$fixture" && ok "Table C3, row $n: as the style quotes it" \
        || bad "Table C3, row $n: the copy does not read '$t'"
done < <(sed -n 's/^# definition: //p' "$OG_ROOT/checks/qa/table_c3.cifout")
[ $nd -gt 0 ] || bad "the output style quotes no definition of Table C3"
for dir in "$OG_ROOT"/cells/*/; do
    CELL=$(basename "$dir")
    out=$OG_RUN/$CELL.txt
    derived "$dir" "$dir/$CELL.spice" "$TECH" "$OG_RUN/$CELL" "" "$OG_ROOT/UNMET.md" >"$out"; rc=$?
    cat "$out"
    [ $rc -eq 0 ] && ok "$CELL: derived-layer checks pass ($(tail -1 "$out"))" || bad "$CELL: derived-layer checks exit $rc"
    for q in $all; do grep -qE "^(PASS|UNMET) +$q " "$out" || bad "$CELL: no verdict of $q"; done
    # UNMET.md excuses a miss only by its row word for word: without the check's rows, or with
    # a measured value changed, the run must fail
    if grep -q '| checks/qa/derived.tcl |$' "$OG_ROOT/UNMET.md"; then
        grep -v "^| $CELL .*| checks/qa/derived.tcl |\$" "$OG_ROOT/UNMET.md" >"$OG_RUN/unmet_none.md"
        sed "/^| $CELL .*| checks\/qa\/derived.tcl |\$/s/| \([^|]*\) | checks/| \1 (changed) | checks/" "$OG_ROOT/UNMET.md" >"$OG_RUN/unmet_changed.md"
        for u in none changed; do
            derived "$dir" "$dir/$CELL.spice" "$TECH" "$OG_RUN/$CELL.$u" "" "$OG_RUN/unmet_$u.md" >"$OG_RUN/$CELL.unmet_$u.txt"
            r=$?; [ $r -eq 1 ] && ok "$CELL: UNMET.md rows $u: the run fails" || bad "$CELL: UNMET.md rows $u: exit $r, expected 1"
        done
    fi
    # the committed report is what this run writes
    if "$PYTHON_EXE" "$OG_ROOT/checks/qa/derived_report.py" "$CELL" "$out" >"$OG_RUN/qa_$CELL.md" \
        && cmp -s "$OG_RUN/qa_$CELL.md" "$OG_ROOT/reports/qa_$CELL.md"; then ok "$CELL: reports/qa_$CELL.md is current"
    else bad "$CELL: reports/qa_$CELL.md differs from a run's (make qa-derived-report)"; diff "$OG_ROOT/reports/qa_$CELL.md" "$OG_RUN/qa_$CELL.md" | head; fi

    for c in "$cases"/q[0-9]*.tcl "$cases"/input_*.tcl; do
        name=$(basename "$c" .tcl); d=$OG_RUN/$CELL.$name
        want=$(field expect "$c"); checks=$(field check "$c"); finding=$(field finding "$c"); input=$(field input "$c")
        case "$want" in pass|fail|error) ;; *) bad "$name: no usable '# expect:' line ('$want')"; continue ;; esac
        [ -n "$checks" ] || { bad "$name: no '# check:' line"; continue; }
        damage "$c" "$d" || { bad "$name: damaged copy not made ($(tail -1 "$d.damage.log"))"; continue; }
        spice=$dir/$CELL.spice tech=$TECH
        case "$input" in
            "") ;;
            schematic-cut) sed '/^\.ends/,$d' "$spice" >"$d/$CELL.spice"; spice=$d/$CELL.spice ;;
            tech-plain) tech=$KIT_TECH ;;
            *) bad "$name: unknown '# input: $input'"; continue ;;
        esac
        derived "$d" "$spice" "$tech" "$d/run" "$checks" >"$d.txt"; rc=$?
        sed 's/^/    /' "$d.txt" | grep -v '^    INFO'
        got=$(case $rc in 0) echo pass ;; 1) echo fail ;; 2) echo error ;; *) echo "exit $rc" ;; esac)
        if [ "$got" != "$want" ]; then bad "$name: $got, expected $want"; continue; fi
        # a "# finding:" must be on a line of the check's: a finding, a named exception or the
        # verdict's figures
        if [ -n "$finding" ] && ! grep -E '^(FIND|INFO|PASS|FAIL) ' "$d.txt" | grep -qF -- "$finding"; then bad "$name: $got, but no line '$finding'"; continue; fi
        if [ "$want" = fail ]; then ok "$name: fails ($(grep -c "^FIND" "$d.txt") findings)"; else ok "$name: $got"; fi
    done
done
finish
