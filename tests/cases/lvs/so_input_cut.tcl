# Deliberate test bug (F4), made on a copy of the cell by magic/damage.tcl: breaks the SO
# buffer's input (cut); LVS must fail.
# expect: fail
# reason: circuits do not match uniquely
# The SO buffer's input cut. Its transistors are those with a diffusion
# on the net of the SO label; the poly of each of their gates is cut where it leaves the
# channel, on both sides, so the SO inverter's input floats, whatever the layout.
set so [og::net SO]
set diff {}
dict for {type rects} $so { if {[string match *diff* $type]} { lappend diff {*}$rects } }
# channel tiles of one transistor that touch are one channel: their bounding box
set chans {}
foreach c [og::channels [og::shapes]] {
    lassign $c type x0 y0 x1 y1
    set merged 0
    for {set i 0} {$i < [llength $chans]} {incr i} {
        lassign [lindex $chans $i] t a0 b0 a1 b1
        if {$t eq $type && $x0 <= $a1 && $a0 <= $x1 && $y0 <= $b1 && $b0 <= $y1} {
            lset chans $i [list $t [expr {min($x0,$a0)}] [expr {min($y0,$b0)}] [expr {max($x1,$a1)}] [expr {max($y1,$b1)}]]
            set merged 1; break
        }
    }
    if {!$merged} { lappend chans $c }
}
# a band of the poly end cap's length beyond each gate edge, half the poly space wider
# than the channel on each side: it cuts this gate's poly and reaches no other poly
set t [og::u [og::r poly_endcap]]
set e [og::u [expr {[og::r poly_space] / 2.0}]]
set cut {}
foreach c $chans {
    lassign $c type x0 y0 x1 y1
    set side ""
    foreach d $diff {
        lassign $d a0 b0 a1 b1
        if {($a1 == $x0 || $a0 == $x1) && min($b1,$y1) > max($b0,$y0)} { set side v }
        if {($b1 == $y0 || $b0 == $y1) && min($a1,$x1) > max($a0,$x0)} { set side h }
    }
    if {$side eq ""} continue
    lappend cut $c
    if {$side eq "v"} {
        set bands [list [list [expr {$x0-$e}] [expr {$y0-$t}] [expr {$x1+$e}] $y0] \
                        [list [expr {$x0-$e}] $y1 [expr {$x1+$e}] [expr {$y1+$t}]]]
    } else {
        set bands [list [list [expr {$x0-$t}] [expr {$y0-$e}] $x0 [expr {$y1+$e}]] \
                        [list $x1 [expr {$y0-$e}] [expr {$x1+$t}] [expr {$y1+$e}]]]
    }
    foreach b $bands { box values {*}$b; erase poly }
}
set types [lsort -unique [lmap c $cut {lindex $c 0}]]
if {[llength $types] < 2} { error "found no n and p transistor on SO (channels: $cut)" }
puts "so_input_cut: gates cut: $cut"
# the damage must have taken: no gate of the SO buffer is left on the net of s2
foreach c [og::channels [og::net s2]] {
    lassign $c type x0 y0 x1 y1
    foreach k $cut {
        lassign $k - a0 b0 a1 b1
        if {$x0 < $a1 && $a0 < $x1 && $y0 < $b1 && $b0 < $y1} { error "SO gate $k still on s2" }
    }
}
