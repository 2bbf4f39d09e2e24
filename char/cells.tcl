# Reader of char/cells.rules and the logic of a flop described there.
namespace eval cells { variable db [dict create] }

proc cells::read {path} {
    variable db
    set db [dict create]
    set f [open $path]
    while {[gets $f line] >= 0} {
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        set cell [lindex $line 0]; set key [lindex $line 1]; set rest [lrange $line 2 end]
        switch -- $key {
            input - output {
                set l [expr {[dict exists $db $cell ${key}s] ? [dict get $db $cell ${key}s] : {}}]
                dict set db $cell ${key}s [linsert $l end [list [lindex $rest 0] [lrange $rest 1 end]]]
            }
            state          { dict set db $cell state [lindex $rest 0] [lrange $rest 1 end] }
            next_state - test_next_state { dict set db $cell $key [join $rest " "] }
            default        { dict set db $cell $key [join $rest " "] }
        }
    }
    close $f
}

proc cells::names {} { variable db; dict keys $db }
proc cells::get {cell key} {
    variable db
    if {![dict exists $db $cell $key]} { error "char/cells.rules: $cell has no '$key'" }
    dict get $db $cell $key
}
# option of an input or output pin row, "" when absent
proc cells::pinopt {cell pin opt} {
    foreach kind {inputs outputs} {
        if {![dict exists $cells::db $cell $kind]} continue
        foreach p [dict get $cells::db $cell $kind] {
            if {[lindex $p 0] eq $pin} {
                set o [lindex $p 1]
                return [expr {[dict exists $o $opt] ? [dict get $o $opt] : ""}]
            }
        }
    }
    return ""
}
proc cells::inputs {cell}  { lsort [lmap p [cells::get $cell inputs] {lindex $p 0}] }
proc cells::outputs {cell} { lmap p [cells::get $cell outputs] {lindex $p 0} }

# Value (0/1) of a Liberty boolean expression for an assignment (dict name -> 0/1).
proc cells::eval {e a} {
    set t [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $e {[dict get $a &]}]
    set t [string map {& && | || + || * &&} $t]
    return [expr "($t) ? 1 : 0"]
}

# Assignments of the data inputs other than PIN under which PIN decides the next
# state: a list of {assignment A} where A is the next state with PIN high. The first
# of each polarity is kept (enumeration order is fixed, so the choice is too).
proc cells::sensitising {cell pin} {
    set others [lsearch -all -inline -not -exact [cells::inputs $cell] $pin]
    set n [llength $others]
    set out {}; set seen {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set a [dict create]
        set i 0
        foreach p $others { dict set a $p [expr {($k >> ($n - 1 - $i)) & 1}]; incr i }
        set a0 [cells::eval [cells::get $cell next_state] [dict merge $a [dict create $pin 0]]]
        set a1 [cells::eval [cells::get $cell next_state] [dict merge $a [dict create $pin 1]]]
        if {$a0 != $a1 && $a1 ni $seen} { lappend seen $a1; lappend out [list $a $a1] }
    }
    return $out
}

# First assignment of all data inputs whose next state is A.
proc cells::assign_for {cell A} {
    set ins [cells::inputs $cell]
    set n [llength $ins]
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set a [dict create]; set i 0
        foreach p $ins { dict set a $p [expr {($k >> ($n - 1 - $i)) & 1}]; incr i }
        if {[cells::eval [cells::get $cell next_state] $a] == $A} { return $a }
    }
    error "$cell: no input assignment stores $A"
}

# Output value for stored value A (function of IQ / IQ_N).
proc cells::outval {cell pin A} {
    cells::eval [cells::pinopt $cell $pin function] [dict create IQ $A IQ_N [expr {!$A}]]
}

# Forced node levels (dict node -> 0/1) for master value M and slave value S.
proc cells::nodes {cell M S} {
    set d [dict create]
    foreach {latch v} [list master $M slave $S] {
        foreach {node lvl} [dict get [cells::get $cell state] $latch] {
            dict set d $node [expr {$v ? $lvl : !$lvl}]
        }
    }
    return $d
}
