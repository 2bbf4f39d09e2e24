# expect: fail
# The poly joining SO's gate to the s2 comb cut between SO and the first Q finger:
# the SO buffer's input floats.
og::row t
og::erase_box poly 0.80 1.06 1.04 1.27
