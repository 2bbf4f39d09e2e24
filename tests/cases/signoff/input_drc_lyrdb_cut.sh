# Deliberate test bug: the block's KLayout DRC report cut half-way (in the middle of a line).
# input: drc_lyrdb
# expect: drc_count: report .* does not parse
head -c $(( $(stat -c %s "$1") / 2 )) "$1" > "$1.cut" && mv "$1.cut" "$1"
