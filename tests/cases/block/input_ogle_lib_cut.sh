# Deliberate test bug: a committed OGLE Liberty cut half-way (in the middle of a line); the block build must stop, naming it.
# input: ogle_lib
# expect: OGLE Liberty .*/lib/ogle__[^ ]*\.lib does not parse
head -c $(( $(stat -c %s "$1") / 2 )) "$1" > "$1.cut" && mv "$1.cut" "$1"
