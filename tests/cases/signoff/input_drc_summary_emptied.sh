# Deliberate test bug: the block's DRC count (block.drc.txt) emptied; the DRC gate must not read it as no items.
# input: drc_summary
# expect: DRC summary .* is empty
: > "$1"
