# Deliberate test bug: a row the expected table does not have added to the sign-off spec read-back.
# input: spec_readback
# expect: UNEXPECTED @@
echo "@@ garbled 1" >> "$1"
