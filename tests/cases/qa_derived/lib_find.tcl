# Finders shared by the cases of checks/qa/derived.tcl (sourced by a case inside
# magic/damage.tcl, the cell loaded, internal units): they locate what a case changes on
# whatever layout the cell has, so that no case depends on one draft's coordinates.
namespace eval q {}

# Types matching PATTERN under a box (internal units).
proc q::types_under {pattern x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    select clear
    select area
    set t [lindex [what -list] 0]
    select clear
    return [lmap x $t {expr {[regexp $pattern $x] ? $x : [continue]}}]
}
# Types on the active plane (diffusion, tap, poly, their contacts and channels) under a box.
proc q::active {args} { q::types_under {diff|poly|mos|cont|subd|psd|nsd} {*}$args }
# Types on the metal1 plane (metal1, mcon, via1) under a box.
proc q::met1 {args} { q::types_under {metal1|viali|mcon|via1|m2c} {*}$args }

# A port label NAME on li1 over the box, with the port's index, use and class.
proc q::port_label {name idx use class} {
    magic::label $name c locali
    port make $idx
    port class $class
    port use $use
}

# The rects of TYPE in the cell, sorted by TYPE's key (a proc taking a rect).
proc q::rects {type} {
    set s [og::shapes]
    if {![dict exists $s $type]} { error "no $type in the cell" }
    return [dict get $s $type]
}

# The bottom row's nfet channel nearest to the nwell band: {x0 x1 y1} of its topmost tile
# (internal units), with no diffusion or channel between it and the band (checked).
proc q::nfet_top {} {
    set band [og::u [og::r nwell_y0]]
    set best ""
    foreach c [og::channels [og::shapes]] {
        lassign $c type x0 y0 x1 y1
        if {![regexp {nmos} $type] || $y1 >= $band} continue
        if {$best eq "" || $y1 > [lindex $best 2]} { set best [list $x0 $x1 $y1] }
    }
    if {$best eq ""} { error "no nfet channel below the nwell band" }
    lassign $best x0 x1 y1
    set on [q::active $x0 $y1 $x1 $band]
    foreach t $on { if {[regexp {diff|mos} $t]} { error "between the nfet at $best and the well lies $t" } }
    return $best
}

# A place for a small tap square of side S just below an n diffusion of the bottom row:
# {x y0} with the square x..x+S, y0-S..y0 (y0 the diffusion's lower edge), on an active plane
# that is free one grid step around it, so that the tap can be drawn butted against the
# diffusion or one step below it with nothing else touched.
proc q::under_ndiff {s} {
    set band [og::u [og::r nwell_y0]]
    foreach r [lsort -index 1 -integer [q::rects ndiff]] {
        lassign $r x0 y0 x1 y1
        if {$y1 >= $band} continue
        for {set x $x0} {$x + $s <= $x1} {incr x 2} {
            if {![llength [q::active [expr {$x - 1}] [expr {$y0 - $s - 2}] [expr {$x + $s + 1}] [expr {$y0 - 1}]]]} {
                return [list $x $y0]
            }
        }
    }
    error "no free place below an n diffusion"
}

# The first diffusion contact of the cell that is one licon1 cut exactly (a square of the
# licon size): {x0 y0 x1 y1}.
proc q::one_cut_ndiffc {} {
    set c [og::u [og::r licon_size]]
    foreach r [lsort -index 0 -integer [q::rects ndiffc]] {
        lassign $r x0 y0 x1 y1
        if {$x1 - $x0 == $c && $y1 - $y0 == $c} { return $r }
    }
    error "no n diffusion contact of one cut"
}

# A place for a met1 square of side S just above the bottom VGND rail: {x y1} with the square
# x..x+S, y1..y1+S (y1 the rail's upper edge), on a metal1 plane free one grid step around it,
# so that the square can be drawn touching the rail or one step above it, nothing else touched.
proc q::above_rail {s} {
    set y1 [og::u [expr {[og::r rail_width] / 2.0}]]
    set w [lindex [property FIXED_BBOX] 2]
    for {set x 2} {$x + $s + 2 <= $w} {incr x 2} {
        if {![llength [q::met1 [expr {$x - 1}] [expr {$y1 + 1}] [expr {$x + $s + 1}] [expr {$y1 + $s + 2}]]]} {
            return [list $x $y1]
        }
    }
    error "no free place above the bottom rail"
}

# Diffusion regions (source/drain: diffusion tiles and their contacts, never a channel) of the
# net of label NAME: a list of regions, each {type rects} (type: n or p).
proc q::diff_regions {name} {
    set tiles {}
    dict for {type rects} [og::net $name] {
        if {[regexp {^(n|p)diff} $type -> k]} { foreach r $rects { lappend tiles [list $k {*}$r] } }
    }
    set groups {}
    foreach t $tiles {
        set into {}
        for {set i 0} {$i < [llength $groups]} {incr i} {
            foreach u [lindex $groups $i 1] {
                lassign [lrange $t 1 4] a0 b0 a1 b1; lassign $u c0 d0 c1 d1
                if {min($a1,$c1) >= max($a0,$c0) && min($b1,$d1) >= max($b0,$d0)
                    && (min($a1,$c1) > max($a0,$c0) || min($b1,$d1) > max($b0,$d0))} { lappend into $i; break }
            }
        }
        set merged [list [lrange $t 1 4]]
        foreach i [lsort -integer -decreasing $into] { lappend merged {*}[lindex $groups $i 1]; set groups [lreplace $groups $i $i] }
        lappend groups [list [lindex $t 0] $merged]
    }
    return $groups
}

# A tap strip one internal unit thick along a free side of one of REGION's rectangles, GAP
# units away from it (0: butted): {x0 y0 x1 y1}, the strip and one unit around it free of any
# other diffusion or tap, the strip's own place free of anything on the active plane.
proc q::strip {region gap} {
    foreach r [lindex $region 1] {
        lassign $r x0 y0 x1 y1
        foreach s [list \
            [list $x0 [expr {$y0 - $gap - 1}] $x1 [expr {$y0 - $gap}]] \
            [list $x0 [expr {$y1 + $gap}] $x1 [expr {$y1 + $gap + 1}]] \
            [list [expr {$x0 - $gap - 1}] $y0 [expr {$x0 - $gap}] $y1] \
            [list [expr {$x1 + $gap}] $y0 [expr {$x1 + $gap + 1}] $y1]] {
            lassign $s a0 b0 a1 b1
            if {[llength [q::active $a0 $b0 $a1 $b1]]} continue
            set near [q::active [expr {$a0 - 1}] [expr {$b0 - 1}] [expr {$a1 + 1}] [expr {$b1 + 1}]]
            set other [lmap t $near {expr {[regexp {diff|subd|psd|nsd} $t] && $t ni {ndiff pdiff ndiffc pdiffc} ? $t : [continue]}}]
            if {[llength $other]} continue
            return $s
        }
    }
    return ""
}

# Paint a tap of the region's well (p tap beside n diffusion, n tap beside p diffusion) on
# a strip; an empty strip is an error: the case would not have its damage.
proc q::tap {region s} {
    if {$s eq ""} { error "no free side for a tap beside the diffusion [lindex $region 1]" }
    box values {*}$s
    paint [expr {[lindex $region 0] eq "n" ? "psubdiff" : "nsubdiff"}]
}

# Every diffusion of the rail nets (the template's rails) butted by a tap of its well, but
# the first one listed in SKIP (a list of indexes into the rail regions, in order) drawn GAP
# units away. Returns the number of regions.
proc q::rail_taps {{skip {}} {gap 1}} {
    set regions {}
    foreach {net y} [og::r rails] {
        if {$net in [lmap r $regions {set r}]} continue
        foreach g [q::diff_regions $net] { lappend regions $g }
    }
    # the outer rails share one name: a region is listed once
    set seen {}; set uniq {}
    foreach g $regions { if {[lindex $g 1] ni $seen} { lappend seen [lindex $g 1]; lappend uniq $g } }
    set i 0
    foreach g $uniq {
        q::tap $g [q::strip $g [expr {$i in $skip ? $gap : 0}]]
        incr i
    }
    return [llength $uniq]
}

# The signal pins on li1 of the cell's committed .mag: {name ...} (port labels on locali whose
# use is signal or clock).
proc q::li_pins {} {
    set f [open [file join $::env(OG_SRC) $::env(OG_CELL).mag]]; set lines [split [read $f] \n]; close $f
    set out {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {[regexp {^[rf]label\s+locali\s.*\s(\S+)$} [lindex $lines $i] -> name]
            && [regexp {^port\s+\d+\s+\S+\s+(signal|clock)} [lindex $lines [expr {$i + 1}]]] && $name ni $out} { lappend out $name }
    }
    if {![llength $out]} { error "no signal pin on li1" }
    return $out
}

# Crossings of the kit's li1 tracks (tracks file of the template) where a square of the li1
# width, centred on the crossing, lies in the li1 of NAME's net: list of {x y} (internal).
proc q::li_access {name} {
    set f [open [file join [og::kit] [og::r tracks_file]]]; set tr [read $f]; close $f
    regexp -line {^li1\s+X\s+(\S+)\s+(\S+)} $tr -> xo xp
    regexp -line {^li1\s+Y\s+(\S+)\s+(\S+)} $tr -> yo yp
    set li {}
    dict for {type rects} [og::net $name] { if {[regexp {locali|viali|cont|diffc} $type]} { lappend li {*}$rects } }
    set h [expr {[og::u [og::r li_width]] / 2}]
    lassign [property FIXED_BBOX] fx0 fy0 fx1 fy1
    set out {}
    for {set x [og::u $xo]} {$x <= $fx1} {incr x [og::u $xp]} {
        for {set y [og::u $yo]} {$y <= $fy1} {incr y [og::u $yp]} {
            set a 0
            foreach r $li {
                lassign $r c0 d0 c1 d1
                set w [expr {min($x+$h,$c1) - max($x-$h,$c0)}]; set t [expr {min($y+$h,$d1) - max($y-$h,$d0)}]
                if {$w > 0 && $t > 0} { incr a [expr {$w * $t}] }
            }
            if {$a == 4*$h*$h} { lappend out [list $x $y] }
        }
    }
    return $out
}

# A second pin shape for NAME: a port label of the same port, a square of the li1 width
# centred on an access crossing other than the one its label stands on, narrowed on its right
# by NARROW internal units. Returns the square.
proc q::second_pin {name {narrow 0}} {
    og::at $name
    lassign [box values] a0 b0 a1 b1
    lassign [og::port_of $name] idx use class
    set h [expr {[og::u [og::r li_width]] / 2}]
    foreach p [q::li_access $name] {
        lassign $p x y
        if {$x - $h == $a0 && $y - $h == $b0} continue
        set sq [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h - $narrow}] [expr {$y + $h}]]
        box values {*}$sq
        q::port_label $name $idx $use $class
        return $sq
    }
    error "$name has no second access crossing"
}

# NAME's own label narrowed on its right by NARROW internal units (the port kept).
proc q::narrow_pin {name narrow} {
    og::at $name
    lassign [box values] a0 b0 a1 b1
    lassign [og::port_of $name] idx use class
    erase labels
    box values $a0 $b0 [expr {$a1 - $narrow}] $b1
    q::port_label $name $idx $use $class
}

# Every pin shape (port label) of NAME: list of boxes (internal units); the labels are left
# erased when ERASE is 1. Stops after 16, so that a label that will not erase cannot loop.
proc q::pin_boxes {name {erase 0}} {
    set out {}
    for {set k 0} {$k < 16} {incr k} {
        if {[catch {og::at $name}]} break
        set b [box values]
        if {$b in $out} break
        lappend out $b
        if {$erase} { erase labels } else break
    }
    if {!$erase} { return [lrange $out 0 0] }
    return $out
}

# NAME keeps its first pin shape only (the cell draws two a pin).
proc q::only_pin {name} {
    lassign [og::port_of $name] idx use class
    set keep [lindex [q::pin_boxes $name 1] 0]
    box values {*}$keep
    q::port_label $name $idx $use $class
}
