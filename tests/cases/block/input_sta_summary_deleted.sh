# Deliberate test bug: the STA summary deleted; the timing gate must stop, naming it.
# input: sta_summary
# expect: STA summary .* missing
rm -f "$1"
