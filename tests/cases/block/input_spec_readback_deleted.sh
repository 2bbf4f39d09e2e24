# Deliberate test bug: the sign-off spec read-back deleted; the comparison must stop, naming it.
# input: spec_readback
# expect: read-back .* missing
rm -f "$1"
