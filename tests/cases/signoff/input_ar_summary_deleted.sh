# Deliberate test bug: the block's met2 area-ratio summary deleted; its figures must not be taken as there.
# input: ar_summary
# expect: AR summary .* missing
rm -f "$1"
