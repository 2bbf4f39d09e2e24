# Deliberate test bug: the expected spec table emptied; the comparison must not pass on no rows.
# input: spec_expected
# expect: expected table .* has no rows
: > "$1"
