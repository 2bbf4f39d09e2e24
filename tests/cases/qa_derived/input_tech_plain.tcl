# A deliberate test bug (every check, error): the layout is unchanged, but the check is given
# the kit's own technology, which has no table_c3 output style: no derived layer can be made,
# and the check must stop, never pass.
# check: Q1 Q3 Q4 Q6 Q2 Q5
# expect: error
# input: tech-plain
