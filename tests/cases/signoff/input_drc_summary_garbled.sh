# Deliberate test bug: a line added to the block's DRC count (block.drc.txt) that its report does not give.
# input: drc_summary
# expect: DRC summary .* is not the count of
echo "drc: x items" >> "$1"
