# Deliberate test bug: a committed OGLE Liberty deleted; the block build must stop, naming it (no stand-in).
# input: ogle_lib
# expect: OGLE Liberty .*/lib/ogle__[^ ]*\.lib is missing
rm -f "$1"
