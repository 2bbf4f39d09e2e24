#!/usr/bin/env bash
# Verilog model vs ngspice at one corner (the ss one unless an argument names another
# model section, as 23_cosim_tt.sh does): Q and SO equal at every sample of the seeded
# run of make cosim; the run has its full length and the outputs toggle in SPICE.
set -u
R=$OG_ROOT
section=${1:-ss}
c=$(awk -v s="$section" '$1=="corner" && $4==s {print $2; exit}' $R/corners.rules)
[ -n "$c" ] || { echo "FAIL: no corner with section $section"; exit 1; }
fail=0
bad() { echo "FAIL: $*"; fail=1; }
net=$(cat $OG_BUILD/cosim/current 2>/dev/null) || { echo "FAIL: no co-simulation run (make cosim)"; exit 1; }
D=$OG_BUILD/cosim/$net
rep=$D/$c/intact/report.txt
[ -s "$rep" ] || { echo "FAIL: no report $rep"; exit 1; }
echo "netlist: $net ($(head -1 $D/net/intact.spice | cut -c1-70))"
[ "$net" = sch ] && echo "NOTE: hand schematic; the layout's R+C netlist is make COSIM_NET=rcx"
cat $D/stim/stimulus.log
grep -v '^MISMATCH' $rep
grep '^MISMATCH' $rep | head -20
cat $D/$c/intact/runtime.txt
cycles=$(awk '$1=="cosim_cycles"{print $2}' $R/checks/cosim/cosim.rules)
s=$(grep '^summary:' $rep)
get() { echo "$s" | sed -n "s/.* $1 \([0-9]*\).*/\1/p"; }
[ "$(get cycles)" = "$cycles" ] || bad "$(get cycles) samples, want $cycles"
[ "$(get model_samples)" = "$cycles" ] || bad "$(get model_samples) model samples, want $cycles"
[ "$(get mismatches_Q)" = 0 ] || bad "$(get mismatches_Q) Q mismatches"
[ "$(get mismatches_SO)" = 0 ] || bad "$(get mismatches_SO) SO mismatches"
# the outputs must really move in SPICE (a stuck run could agree with a stuck model)
mins=$(awk '$1=="cosim_min_toggles"{print $2}' $R/checks/cosim/cosim.rules)
for col in 3 4; do
    n0=$(awk -v k=$col '!/^#/ && $k=="0"' $D/$c/intact/samples.txt | wc -l)
    n1=$(awk -v k=$col '!/^#/ && $k=="1"' $D/$c/intact/samples.txt | wc -l)
    [ "$n0" -ge $((mins / 2)) ] && [ "$n1" -ge $((mins / 2)) ] || bad "output column $col: $n0 zeros, $n1 ones"
done
for arc in Q,r Q,f SO,r SO,f; do
    n=$(grep '^spice delays' $rep | sed -n "s/.*$arc \([0-9]*\) min.*/\1/p")
    [ "${n:-0}" -ge $((mins / 2)) ] || bad "only ${n:-0} SPICE $arc transitions"
done
exit $fail
