# Deliberate test bug: netgen's LVS report of the block cut half-way (in the middle of a line), before its final result.
# input: lvs_report
# expect: LVS NO VERDICT: .* no 'Final result' line
head -c $(( $(stat -c %s "$1") / 2 )) "$1" > "$1.cut" && mv "$1.cut" "$1"
