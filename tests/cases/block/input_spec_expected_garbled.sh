# Deliberate test bug: a row no read-back has added to the expected spec table.
# input: spec_expected
# expect: MISSING +@@
echo "@@ garbled 1" >> "$1"
