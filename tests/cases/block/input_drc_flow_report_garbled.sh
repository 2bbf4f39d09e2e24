# Deliberate test bug: a line that is no part of a marker added to the block's routing DRC report.
# input: drc_flow_report
# expect: unparsable line
echo "@@ garbled" >> "$1"
