# Harness, not a bug itself: applies one case script (a deliberate test bug of
# tests/cases/lvs/schematic, or its passing twin) to a COPY of a schematic, for the LVS cases
# that damage the schematic rather than the layout. The case sees the
# schematic as a list of logical lines (continuations joined) in ::lines and the finders
# below, which pick what it changes by connectivity, never by a device name of one
# schematic version. A case that finds nothing to change stops with an error: an edit
# that did not take must never pass as a damaged copy.
# Usage: tclsh damage_spice.tcl CASE SCHEMATIC OUT TOL_W TOL_L
#   TOL_W, TOL_L: netgen's relative W and L tolerances for sky130_fd_pr__nfet_01v8, read
#   from the kit's netgen setup; a case sees them as tol(w) and tol(l).
lassign $argv case src out tol(w) tol(l)
foreach p {w l} {
    if {![string is double -strict $tol($p)] || $tol($p) <= 0} { error "no netgen $p tolerance given" }
}
set f [open $src]; set text [read $f]; close $f
set lines {}
foreach l [split $text \n] {
    if {[string match +* $l] && [llength $lines]} {
        lset lines end "[lindex $lines end] [string range $l 1 end]"
    } else {
        lappend lines $l
    }
}

# Index of the .subckt line of the cell.
proc header {} {
    set i [lsearch -regexp $::lines {(?i)^\.subckt\s}]
    if {$i < 0} { error "no .subckt line" }
    return $i
}

# Indices of the MOSFET lines: X d g s b model w=.. l=..
proc fets {} {
    set r {}
    set i 0
    foreach l $::lines {
        if {[regexp -nocase {^x\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__[np]fet} $l]} { lappend r $i }
        incr i
    }
    if {![llength $r]} { error "no MOSFET in the schematic" }
    return $r
}

# MOSFETs of MODEL grouped as netgen would merge them in parallel (same model, gate, bulk
# and source/drain pair): dict key -> line indices.
proc fet_groups {model} {
    set key {}
    foreach i [fets] {
        lassign [lindex $::lines $i] - d g s b m
        if {$m ne $model} continue
        dict lappend key [list $m $g $b [lsort [list $d $s]]] $i
    }
    return $key
}

# First MOSFET of MODEL with no parallel twin: a change to its size is not spread over fingers.
proc lone_fet {model} {
    dict for {k is} [fet_groups $model] { if {[llength $is] == 1} { return [lindex $is 0] } }
    error "every $model has a parallel twin"
}

# First MOSFET of MODEL that has a parallel twin: one finger of a group.
proc finger_fet {model} {
    dict for {k is} [fet_groups $model] { if {[llength $is] > 1} { return [lindex $is 0] } }
    error "no $model has a parallel twin"
}

# Scale property P (w or l) of the device on line I by FACTOR.
proc scale {i p factor} {
    set l [lindex $::lines $i]
    if {![regexp -nocase "\\m$p=(\[0-9.eE+-\]+)" $l -> v]} { error "no $p= on line $i" }
    set nv [format %.6g [expr {$v * $factor}]]
    regsub -nocase "\\m$p=$v" $l "$p=$nv" l
    lset ::lines $i $l
    if {$nv == $v} { error "$p unchanged on line $i" }
}

# Exchange ports A and B in the .subckt line (the body keeps its nets).
proc swap_ports {a b} {
    set i [header]
    set h [lindex $::lines $i]
    set ia [lsearch -exact $h $a]; set ib [lsearch -exact $h $b]
    if {$ia < 2 || $ib < 2} { error "no port $a or $b in the .subckt line" }
    lset h $ia $b; lset h $ib $a
    lset ::lines $i [join $h " "]
}

source $case
set f [open $out w]; puts -nonewline $f [join $::lines \n]; close $f
