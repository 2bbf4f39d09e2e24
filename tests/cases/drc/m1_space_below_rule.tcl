# expect: >0
# Planted bug (F1): the same met1 bar one grid step (5 nm) closer than m1_space to the
# bottom VGND rail.
og::edit metal1 [og::find rail met1 0 0.70 [og::r m1_width] [og::r m1_space] -0.005]
