#!/usr/bin/env bash
# The co-simulation compare (checks/cosim/compare.tcl) on copies of the intact run of the
# first corner with one input missing, empty or cut in the middle (its first half): the
# ngspice waveform, the model's trace and the stimulus' events. Each must stop with a
# non-zero exit and a message naming what is wrong, never count mismatches or pass on
# nothing; the unchanged copy must give the run's own summary.
set -u
. "$OG_ROOT/tests/lib.sh"
R=$OG_ROOT; c1=$(awk '$1=="corner"{print $2; exit}' "$R/corners.rules")
net=$(cat "$OG_BUILD/cosim/current" 2>/dev/null) || { bad "no co-simulation run (make cosim)"; finish; exit; }
D=$OG_BUILD/cosim/$net; run=$D/$c1/intact
for f in "$run/wave.txt" "$D/$c1/vlog.txt" "$D/stim/events.txt" "$D/stim/stim.txt" "$run/report.txt"; do
    [ -s "$f" ] || { bad "no input $f"; finish; exit; }
done
cd "$OG_RUN"
fresh() {  # a copy of the run: w/ (wave), s/ (stim), vlog.txt
    rm -rf w s vlog.txt; mkdir -p w s
    cp "$run/wave.txt" w/; cp "$D/stim/stim.txt" "$D/stim/events.txt" s/; cp "$D/$c1/vlog.txt" vlog.txt
}
cmp_run() { tclsh "$R/checks/cosim/compare.tcl" w s vlog.txt "$c1" "$net/intact" 2>&1; }
fresh
out=$(cmp_run); rc=$?
want=$(grep '^summary:' "$run/report.txt")
[ $rc -eq 0 ] && [ "$(grep '^summary:' w/report.txt)" = "$want" ] && ok "unchanged copy: the run's summary" \
    || bad "unchanged copy: exit $rc, $(grep '^summary:' w/report.txt 2>/dev/null) against $want"
for input in w/wave.txt vlog.txt s/events.txt; do
    for k in missing empty cut; do
        fresh
        case $k in
            missing) rm -f "$input" ;;
            empty) : > "$input" ;;
            cut) head -c $(( $(wc -c < "$input") / 2 )) "$input" > x && mv x "$input" ;;
        esac
        out=$(cmp_run); rc=$?
        pat="couldn.t open|no waveform|no sample points|sample points, not cosim_cycles|ends at|no model value"
        if [ $rc -ne 0 ] && grep -qE "$pat" <<<"$out"; then ok "$k $input: exit $rc, $(grep -m1 -oE "$pat" <<<"$out" | head -1)"
        else bad "$k $input: exit $rc: $(tail -2 <<<"$out" | tr '\n' ';' | cut -c1-200)"; fi
    done
done
finish
