# expect: broken
# target: v
# Garbled input, a deliberate test bug: the module line removed.
/^module og_sdfso_4 (/d
