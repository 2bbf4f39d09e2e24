# Deliberate test bug: the block's met2 area-ratio summary emptied.
# input: ar_summary
# expect: AR summary .* is empty
: > "$1"
