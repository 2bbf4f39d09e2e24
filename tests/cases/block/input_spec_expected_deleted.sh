# Deliberate test bug: the expected spec table deleted; the spec comparison must stop, naming it.
# input: spec_expected
# expect: expected table .* missing
rm -f "$1"
