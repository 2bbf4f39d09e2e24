# Deliberate test bug: the routed block's database emptied; the rails and pin-access gates must stop, naming it.
# input: routed_odb
# expect: ORD-0054.* is invalid
: > "$1"
