# Deliberate test bug: a committed OGLE Liberty emptied; the block build must stop, naming it.
# input: ogle_lib
# expect: OGLE Liberty .*/lib/ogle__[^ ]*\.lib is empty
: > "$1"
