# Deliberate test bug: a line that is not netgen's added after the final result of the block's LVS report.
# input: lvs_report
# expect: LVS NO VERDICT: .* goes on after its 'Final result' line
echo "@@ garbled" >> "$1"
