# expect: fail
# target: lib
# Deliberate test bug: the Liberty's SO pin renamed SOX (pin set differs).
s/^\( *\)pin ("SO") {/\1pin ("SOX") {/
