# A deliberate test bug (Q1, error): the layout is unchanged, but the schematic the check reads
# is cut before its .ends: the check cannot count the schematic's devices and must stop,
# never pass.
# check: Q1
# expect: error
# input: schematic-cut
