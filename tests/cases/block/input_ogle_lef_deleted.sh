# Deliberate test bug: the committed OGLE LEF deleted; the block build must stop, naming it (no stand-in).
# input: ogle_lef
# expect: OGLE LEF .*/lef/ogle.lef is missing
rm -f "$1"
