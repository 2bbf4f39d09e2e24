# Deliberate test bug: the routing log deleted: the DRC report has no count to be checked against.
# input: drc_flow_log
# expect: no router count
rm -f "$1"
