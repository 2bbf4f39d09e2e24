# expect: broken
# target: lib
# Garbled input, a deliberate test bug: the cell group renamed, so the file holds no pins of
# the cell; the check must stop (exit 2), not pass.
s/cell ("og_sdfso_4")/cell ("og_other")/
