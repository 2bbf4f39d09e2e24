# expect: fail
# The D and SI labels exchanged: the mux now selects D on SE=1.
og::row b
og::erase_box labels 1.70 1.13 1.98 1.41
og::erase_box labels 3.56 1.13 3.84 1.41
og::pin SI locali 1.755 1.19 1.925 1.35 input signal 4
og::pin D locali 3.615 1.19 3.785 1.35 input signal 2
