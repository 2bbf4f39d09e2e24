# Deliberate test bug (F3), made on a copy of the cell by magic/damage.tcl: breaks the scan
# mux (D and SI exchanged); LVS must fail.
# expect: fail
# reason: circuits do not match uniquely
# The D and SI pins exchanged, each label with its own port number moved
# onto the other's place (found by label): the mux now selects D on SE=1.
foreach p {D SI} {
    set layer [og::at $p]
    set at($p) [list $layer [box values]]
    set port($p) [og::port_of $p]
}
foreach p {D SI} {
    og::at $p
    erase labels
}
foreach {p to} {D SI SI D} {
    lassign $at($to) layer b
    lassign $port($p) idx use class
    box values {*}$b
    magic::label $p c $layer
    port make $idx
    port class $class
    port use $use
}
# the damage must have taken: each name now stands on the other's place with its own port
foreach {p to} {D SI SI D} {
    og::at $p
    if {[box values] ne [lindex $at($to) 1] || [og::port_of $p] ne $port($p)} { error "$p not moved onto $to's place" }
}
