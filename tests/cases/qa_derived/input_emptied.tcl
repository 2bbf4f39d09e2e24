# A deliberate test bug (every check, error): all paint of the cell erased (its frame and
# labels kept): with no diffusion and no poly there is nothing the definitions can judge, and
# a check must stop rather than pass on nothing.
# check: Q1 Q3 Q4 Q6 Q2 Q5
# expect: error
select top cell
erase *
