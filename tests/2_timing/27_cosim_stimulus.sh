#!/usr/bin/env bash
# The co-simulation stimulus is refused when short of coverage: each coverage rule set to
# what the default stimulus reaches passes, one more is refused
# (tests/cases/cosim/stim_limits.txt). The default stimulus is reproducible (same bytes twice).
set -u
R=$OG_ROOT; G=$R/checks/cosim/stimulus.tcl
fail=0
bad() { echo "FAIL: $*"; fail=1; }
tclsh $G base || { echo "FAIL: default stimulus refused"; exit 1; }
tclsh $G again > /dev/null
cmp -s base/events.txt again/events.txt && cmp -s base/stim.txt again/stim.txt || bad "stimulus differs between two runs"
counts=$(grep '^# counts' base/stim.txt)
echo "$counts"
kind=$(echo "$counts" | sed 's/# counts: //; s/;.*//' | tr ',' '\n' | awk '{print $1}' | sort -n | head -1)
diff=$(echo "$counts" | sed -n 's/.*; \([0-9]*\) clocked cycles with D != SI.*/\1/p')
tog=$(echo "$counts" | sed -n 's/.*; \([0-9]*\) state toggles.*/\1/p')
cyc=$(grep -cvE '^#' base/stim.txt)
k=0
while read -r rule off expect; do
    case "$rule" in ''|'#'*) continue;; esac
    k=$((k + 1))
    case $rule in
        cosim_min_kind) m=$kind;; cosim_min_diff) m=$diff;; cosim_min_toggles) m=$tog;; cosim_min_cycles) m=$cyc;;
        *) bad "unknown rule $rule"; continue;;
    esac
    echo "$rule $((m + off))" > case_$k.rules
    if tclsh $G case_$k case_$k.rules > case_$k.log 2>&1; then got=pass; else got=refuse; fi
    echo "  $rule = $((m + off)) (reached $m): $got (want $expect) $(tail -1 case_$k.log)"
    [ "$got" = "$expect" ] || bad "$rule $off gave $got"
done < $R/tests/cases/cosim/stim_limits.txt
[ $k -ge 4 ] || bad "no cases read"
exit $fail
