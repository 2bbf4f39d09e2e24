# Deliberate test bug: the routed block's database cut half-way; the rails and pin-access gates must stop, naming it.
# input: routed_odb
# expect: ORD-0054.* is invalid
head -c $(( $(stat -c %s "$1") / 2 )) "$1" > "$1.cut" && mv "$1.cut" "$1"
