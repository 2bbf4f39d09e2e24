# Deliberate test bug: the STA summary emptied; the timing gate must stop, not find nothing wrong.
# input: sta_summary
# expect: STA summary .* is empty
: > "$1"
