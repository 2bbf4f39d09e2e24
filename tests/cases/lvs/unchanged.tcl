# Test case, not a bug: the passing twin of the damaged copies, made on a copy of the cell by
# magic/damage.tcl with no change; it breaks nothing.
# expect: pass
# reason:
# The cell as committed: the passing twin of the damaged copies below.
