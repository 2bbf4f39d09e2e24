# Deliberate test bug: the block's DEF emptied; the merge must stop, not write an empty block for DRC to pass.
# input: def
# expect: merge_gds: DEF .* is empty
: > "$1"
