# Deliberate test bug: the expected spec table cut after its clock rows; what is read back beyond them is not expected.
# input: spec_expected
# expect: UNEXPECTED
head -n 9 "$1" > "$1.cut" && mv "$1.cut" "$1"
