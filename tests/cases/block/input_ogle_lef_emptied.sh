# Deliberate test bug: the committed OGLE LEF emptied; the block build must stop, naming it.
# input: ogle_lef
# expect: OGLE LEF .*/lef/ogle.lef is empty
: > "$1"
