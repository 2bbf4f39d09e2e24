# Deliberate test bug: the sign-off spec read-back emptied; the comparison must not pass on nothing read back.
# input: spec_readback
# expect: read-back .* has no rows
: > "$1"
