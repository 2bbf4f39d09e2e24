# Deliberate test bug (F2), made on a copy of the cell by magic/damage.tcl: breaks the D pin's
# connection to its gates; LVS must fail.
# expect: fail
# reason: circuits do not match uniquely
# D's poly contacts removed, so the D pin no longer reaches its gates.
# The contacts are the polycont shapes on the net of the D label, whatever the layout.
set net [og::net D]
if {![dict exists $net polycont]} { error "no poly contact on the net of D" }
foreach r [dict get $net polycont] {
    box values {*}$r
    erase polycont
}
# the damage must have taken: no gate is left on D's net
if {[llength [og::channels [og::net D]]]} { error "D still reaches a gate after its contacts went" }
