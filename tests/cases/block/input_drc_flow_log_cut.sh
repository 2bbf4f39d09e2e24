# Deliberate test bug: the routing log cut before detailed routing counted violations.
# input: drc_flow_log
# expect: no router count
n=$(grep -n "Number of violations" "$1" | head -1 | cut -d: -f1)
head -n $((n - 1)) "$1" > "$1.cut" && mv "$1.cut" "$1"
