# Deliberate test bug: the block's routing DRC report deleted; its count must not be taken as 0.
# input: drc_flow_report
# expect: DRC report .* missing
rm -f "$1"
