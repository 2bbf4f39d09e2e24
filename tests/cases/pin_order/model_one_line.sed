# expect: pass
# target: v
# Twin of the model cases: the first four ports on one line, the order unchanged.
1,/^);/{
/^    CLK,$/{
N
N
N
s/\n */ /g
}
}
