# Deliberate test bug: the routed block's database deleted; the rails and pin-access gates must stop, naming it.
# input: routed_odb
# expect: ORD-0007.* does not exist
rm -f "$1"
