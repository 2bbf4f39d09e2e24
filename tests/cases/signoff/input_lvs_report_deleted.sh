# Deliberate test bug: netgen's LVS report of the block deleted before its verdict; the build must stop, naming it.
# input: lvs_report
# expect: LVS NO VERDICT: LVS report .* missing
rm -f "$1"
