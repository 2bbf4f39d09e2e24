# expect: pass
# The cell as committed: the passing twin of the damaged copies below.
