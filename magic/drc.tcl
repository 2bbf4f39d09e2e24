# Magic full-style DRC of a cell in two contexts, between the kit's tap cells:
#   tapped: the cell alone with a tap at each end of both rows;
#   array:  the cell beside its left-right mirror, a second pair stacked on top
#           sharing the top VGND rail (the upper pair mirrored vertically), taps at
#           every row end.
# Env: OG_CELL (name), OG_MAG (dir holding the .mag), OG_OUT (report dir).
# Prints "DRC <context> <count>" lines and a "why" list; exit 1 on any error.
source [file join [file dirname [info script]] .. common rules.tcl]

proc place {cell x y orient name} {
    box values [expr {int(round($x*200))}] [expr {int(round($y*200))}] \
               [expr {int(round($x*200))}] [expr {int(round($y*200))}]
    if {$orient eq "0"} { getcell $cell } else { getcell $cell $orient }
    identify $name
}

proc count_drc {ctx report} {
    select top cell
    flatten ${ctx}_flat
    load ${ctx}_flat
    drc euclidean on
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {
        incr n [llength $boxes]
        puts $report "$ctx: $why ([llength $boxes]) [lrange $boxes 0 7]"
    }
    puts "DRC $ctx $n"
    return $n
}

if {[catch {
    set kit [og::kit]
    set cell $env(OG_CELL)
    addpath $kit/libs.ref/sky130_fd_sc_hd/mag
    file mkdir $env(OG_OUT)
    set report [open [file join $env(OG_OUT) $cell.drc.txt] w]
    # load by path: a stray .mag of the same name elsewhere must never be picked up
    load [file join [file normalize $env(OG_MAG)] $cell]
    set w [expr {[lindex [property FIXED_BBOX] 2] / 200.0}]
    set h [og::r cell_height]
    set row [og::r row_height]
    set site [og::r site_width]
    set tap [og::r tap_cell]
    set total 0

    load ${cell}_tapped -force
    snap internal
    place $cell 0 0 0 dut
    for {set r 0} {$r < 2} {incr r} {
        set o [expr {$r ? "v" : "0"}]
        set y [expr {$r * $row}]
        place $tap -$site $y $o tl$r
        place $tap $w $y $o tr$r
    }
    incr total [count_drc tapped $report]

    load ${cell}_array -force
    snap internal
    # bottom pair: the cell and its left-right mirror; top pair: the bottom pair
    # mirrored vertically, sharing the VGND rail at y = h
    place $cell 0 0 0 a0
    place $cell $w 0 h a1
    place $cell 0 $h v a2
    place $cell $w $h 180 a3
    for {set r 0} {$r < 4} {incr r} {
        set o [expr {($r % 2) ? "v" : "0"}]
        set y [expr {$r * $row}]
        place $tap -$site $y $o l$r
        place $tap [expr {2*$w}] $y $o r$r
    }
    incr total [count_drc array $report]
    close $report
    puts "DRC total $total"
    if {$total > 0} { exit 1 }
} err]} {
    puts stderr "drc.tcl: $err"
    exit 2
}
quit -noprompt
