# Deliberate test bug: a line the STA summary does not have added to it; the gate must not skip it.
# input: sta_summary
# expect: line [0-9]+ not understood
echo "@@ slack ok" >> "$1"
