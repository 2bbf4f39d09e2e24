# Harness, not a bug itself: applies one case script (a deliberate test bug of tests/cases, or
# its passing twin) to a COPY of a cell; the cell's own .mag is never written. The copy, with
# the one change the case script makes, is saved under the cell's own name in OG_OUT so that
# every gate runs on it unchanged. The case script sees the cell
# loaded, the drawing procedures of draw.tcl (coordinates in um) and the finders below,
# which locate what a case changes on whatever layout the cell has (by label, by net, by
# geometry), so that no case depends on one draft's coordinates.
# Env: OG_CELL, OG_SRC (folder of the .mag), OG_CASE (the case script), OG_OUT;
# PYTHON_EXE (KLayout's Python) for og::find.
source [file join [file dirname [info script]] draw.tcl]

namespace eval og {
    variable here [file dirname [file normalize [info script]]]
    variable dcell ""
    variable dwork ""
    variable dgds ""
    variable nsave 0
}

# Box onto label NAME; returns the label's layer. Magic's goto leaves no box (and no
# error) when there is no such label, which must never pass for a find.
proc og::at {name} {
    set layer [goto $name]
    if {$layer eq ""} { error "no label '$name' in the cell" }
    return $layer
}

# Port facts of label NAME: {index use class}.
proc og::port_of {name} {
    return [list [port $name index] [port $name use] [port $name class]]
}

# Shapes of a saved selection: dict type -> list of {x0 y0 x1 y1} (internal units; the
# file was written by this session, so its units are the session's).
proc og::read_rects {mag} {
    set f [open $mag]; set lines [split [read $f] \n]; close $f
    set out [dict create]
    set type ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> type]} continue
        if {$type ni {"" checkpaint labels properties end} && [lindex $line 0] eq "rect"} {
            dict lappend out $type [lrange $line 1 4]
        }
    }
    return $out
}

# The selection's shapes, through a file of its own: a case asks again after its change,
# and an answer must never be the earlier file's.
proc og::saved {tag} {
    variable dwork; variable nsave
    set f [file join $dwork [incr nsave]_$tag]
    select save $f
    select clear
    return [read_rects $f.mag]
}

# Every shape electrically joined to label NAME (Magic's own connectivity, starting on
# the label's layer): dict type -> rects.
proc og::net {name} {
    set layer [at $name]
    select clear
    select net $layer
    set net [saved net_$name]
    # where the label's box starts on a contact (a poly or diffusion contact inside the pin's
    # li), Magic finds no plain li paint there: take the net from whatever the box is on
    if {![dict size $net]} {
        at $name
        select net
        set net [saved net_$name]
    }
    return $net
}

# Every shape of the cell, subcells flattened: dict type -> rects.
proc og::shapes {} {
    select top cell
    select clear
    select area
    select flat
    return [saved all]
}

# Transistor channels among SHAPES (the kit's Magic device types all end in 'mos' or
# 'mos' plus a threshold suffix; none of the routing or contact types does).
proc og::channels {shapes} {
    set out {}
    dict for {type rects} $shapes {
        if {[regexp {mos(lvt|hvt|mvt)?$} $type]} { foreach r $rects { lappend out [list $type {*}$r] } }
    }
    return $out
}

# A place on the drawn layout from magic/damage_find.py (see there), on a GDS of the copy
# as loaded: "paint|erase x0 y0 x1 y1" (um).
proc og::find {args} {
    variable here; variable dwork; variable dgds; variable dcell
    if {$dgds eq ""} {
        set dgds [file join $dwork find.gds]
        gds write $dgds
    }
    if {![info exists ::env(PYTHON_EXE)]} { error "og::find needs PYTHON_EXE (KLayout's Python)" }
    set log [file join $dwork find.log]
    if {[catch {exec $::env(PYTHON_EXE) [file join $here damage_find.py] $dgds $dcell {*}$args 2>>$log} r]} {
        set f [open $log]; set t [read $f]; close $f
        error "og::find $args: $t"
    }
    return [lindex [split [string trim $r] \n] end]
}

# Apply an answer of og::find on LAYER (in the bottom row's frame, i.e. the cell's own
# coordinates); an empty box changes nothing.
proc og::edit {layer found} {
    lassign $found action x0 y0 x1 y1
    if {[u $x1] <= [u $x0] || [u $y1] <= [u $y0]} return
    row b
    if {$action eq "paint"} { paint_box $layer $x0 $y0 $x1 $y1 } else { erase_box $layer $x0 $y0 $x1 $y1 }
}

if {[catch {
    og::kit
    set cell $env(OG_CELL)
    set out [file normalize $env(OG_OUT)]
    file mkdir $out
    # work on a copy in the output folder, so that nothing else is ever overwritten
    set case [file normalize $env(OG_CASE)]
    file copy -force [file join $env(OG_SRC) $cell.mag] $out
    cd $out
    set og::dcell $cell
    set og::dwork [file join $out find]
    file mkdir $og::dwork
    load $cell
    tech unlock scnmos
    tech unlock scpmoshvt
    snap internal
    source $case
    load $cell
    save $cell
} err]} {
    puts stderr "damage.tcl: $err"
    exit 2
}
quit -noprompt
