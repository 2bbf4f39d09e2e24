# A deliberate test bug (Q1, fail): the nwell band reaches down over the whole nfet channel
# nearest to it, so an n device stands in nwell: the nfet and pfet counts of SKY130 design
# rules, Table C3 (Layers Definitions), rows nfet and pfet, no longer equal the schematic's,
# and the device is named while every other one passes.
# check: Q1
# expect: fail
# finding: an n device under nwell
source [file join [file dirname [info script]] lib_find.tcl]
lassign [q::nfet_top] x0 x1 y1
# the whole channel: its tiles in that column, followed down from the top tile while they touch
set tiles [lmap c [og::channels [og::shapes]] {expr {[regexp {nmos} [lindex $c 0]] && [lindex $c 1] < $x1 && [lindex $c 3] > $x0 ? [lrange $c 1 4] : [continue]}}]
set y0 $y1
set grew 1
while {$grew} {
    set grew 0
    foreach t $tiles {
        lassign $t a0 b0 a1 b1
        if {$b1 >= $y0 && $b0 < $y0 && $b1 <= $y1} { set y0 $b0; set grew 1 }
    }
}
box values $x0 $y0 $x1 [og::u [og::r nwell_y0]]
paint nwell
