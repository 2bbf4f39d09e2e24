# Deliberate test bug: the routing log emptied: the DRC report has no count to be checked against.
# input: drc_flow_log
# expect: no router count
: > "$1"
