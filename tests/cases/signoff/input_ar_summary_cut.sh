# Deliberate test bug: the block's met2 area-ratio summary cut in the middle of its last line.
# input: ar_summary
# expect: AR summary .*: no whole AR_met2_B line
head -c $(( $(stat -c %s "$1") - 20 )) "$1" > "$1.cut" && mv "$1.cut" "$1"
