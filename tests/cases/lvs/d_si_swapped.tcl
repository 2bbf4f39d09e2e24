# Deliberate test bug (F3), made on a copy of the cell by magic/damage.tcl: breaks the scan
# mux (D and SI exchanged); LVS must fail.
# expect: fail
# reason: circuits do not match uniquely
# The D and SI pins exchanged, each label with its own port number moved
# onto the other's place (found by label): the mux now selects D on SE=1.
# Each pin has two pin shapes (labels); all of them move.
foreach p {D SI} {
    set layer($p) [og::at $p]
    set port($p) [og::port_of $p]
    set at($p) {}
    # every label of the pin, erased as it is found (goto then finds the next)
    for {set k 0} {$k < 8} {incr k} {
        if {[catch {og::at $p}]} break
        lappend at($p) [box values]
        erase labels
    }
}
foreach {p to} {D SI SI D} {
    lassign $port($p) idx use class
    foreach b $at($to) {
        box values {*}$b
        magic::label $p c $layer($to)
        port make $idx
        port class $class
        port use $use
    }
}
# the damage must have taken: each name now stands on the other's places with its own port
foreach {p to} {D SI SI D} {
    og::at $p
    if {[box values] ni $at($to) || [og::port_of $p] ne $port($p)} { error "$p not moved onto $to's place" }
}
