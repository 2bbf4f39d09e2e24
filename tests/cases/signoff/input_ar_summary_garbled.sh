# Deliberate test bug: a line the met2 area-ratio summary does not have added to it.
# input: ar_summary
# expect: AR summary .*: line not understood
echo "@@ garbled" >> "$1"
