#!/usr/bin/env bash
# The co-simulation catches damaged netlists (make cosim, first corner): D and SI swapped
# must give Q and SO mismatches; the SO buffer's input cut must give SO mismatches and
# none on Q; the undamaged twin must give none.
set -u
R=$OG_ROOT
c=$(awk '$1=="corner"{print $2; exit}' $R/corners.rules)
fail=0
bad() { echo "FAIL: $*"; fail=1; }
net=$(cat $OG_BUILD/cosim/current 2>/dev/null) || { echo "FAIL: no co-simulation run (make cosim)"; exit 1; }
D=$OG_BUILD/cosim/$net
echo "netlist: $net, corner $c"
# variant -> "Q-mismatch-rule SO-mismatch-rule" (0: none allowed, +: at least one)
for v in "intact 0 0" "swap_d_si + +" "cut_so 0 +"; do
    set -- $v
    rep=$D/$c/$1/report.txt
    [ -s "$rep" ] || { bad "no report for $1"; continue; }
    [ -f $D/net/$1.spice.log ] && cat $D/net/$1.spice.log
    s=$(grep '^summary:' $rep)
    mq=$(echo "$s" | sed -n 's/.* mismatches_Q \([0-9]*\).*/\1/p')
    ms=$(echo "$s" | sed -n 's/.* mismatches_SO \([0-9]*\).*/\1/p')
    echo "$1: Q mismatches $mq, SO mismatches $ms; $(cat $D/$c/$1/runtime.txt)"
    grep '^MISMATCH' $rep | head -3 | sed 's/^/    /'
    for pair in "Q $mq $2" "SO $ms $3"; do
        set -- $pair
        if [ "$3" = 0 ]; then [ "$2" = 0 ] || bad "$v: $2 $1 mismatches, want none"
        else [ "${2:-0}" -gt 0 ] || bad "$v: the damage went unseen on $1"; fi
    done
done
exit $fail
