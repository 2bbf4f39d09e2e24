# Deliberate test bug (F8, layout side), made on a copy of the cell by magic/damage.tcl:
# breaks the port order (D and SI numbers exchanged); LVS must fail.
# expect: fail
# reason: port order
# The port numbers of D and SI
# exchanged, labels left in place. The connectivity is unchanged, so netgen still matches,
# but the extracted .subckt line (ordered by port number) lists SI before D, and the LEF
# and every netlist that connects by position follow that order.
# (Magic answers "port NAME index" only while a box exists: og::at makes one)
og::at D
set di [port D index]
set si [port SI index]
port index $si
og::at SI
port index $di
# the damage must have taken
if {$di eq "" || $si eq "" || [port D index] != $si || [port SI index] != $di} { error "port numbers of D and SI not exchanged" }
