# expect: fail
# D's only poly contact removed: the D pin is no longer on its gate.
og::row b
og::erase_box polycont 1.70 1.13 1.98 1.41
