# expect: fail
# target: lib
# Deliberate test bug: the Liberty's D and SI pins renamed into each other (in the cell and
# its test_cell), so the cell lists SI second and D fourth.
s/pin ("D")/pin ("TMP")/
s/pin ("SI")/pin ("D")/
s/pin ("TMP")/pin ("SI")/
