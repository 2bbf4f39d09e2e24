# Deliberate test bug: the block's DEF deleted; the merge must stop, naming it.
# input: def
# expect: merge_gds: DEF .* missing
rm -f "$1"
