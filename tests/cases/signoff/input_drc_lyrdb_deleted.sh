# Deliberate test bug: the block's KLayout DRC report deleted; the DRC gate must stop, naming it.
# input: drc_lyrdb
# expect: drc_count: report .* missing
rm -f "$1"
