# Deliberate test bug: the block's KLayout DRC report emptied; the DRC gate must not read it as no items.
# input: drc_lyrdb
# expect: drc_count: report .* does not parse
: > "$1"
