# expect: pass
# reason:
# The cell as committed: the passing twin of the damaged copies below.
