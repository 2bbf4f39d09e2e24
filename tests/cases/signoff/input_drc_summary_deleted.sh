# Deliberate test bug: the block's DRC count (block.drc.txt) deleted; the DRC gate must stop, naming it.
# input: drc_summary
# expect: DRC summary .* missing
rm -f "$1"
