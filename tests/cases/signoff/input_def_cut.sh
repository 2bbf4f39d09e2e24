# Deliberate test bug: the block's DEF cut half-way (in the middle of a line); the merge must not write the part it read.
# input: def
# expect: merge_gds: DEF .* has no END DESIGN
head -c $(( $(stat -c %s "$1") / 2 )) "$1" > "$1.cut" && mv "$1.cut" "$1"
