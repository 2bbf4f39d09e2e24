# Compare two Liberty files figure by figure.
#   tclsh char/lib_compare.tcl REFERENCE CANDIDATE [-rel 0.01] [-time_ps 0.5]
# Every table value and numeric figure must agree within REL of the reference or an
# absolute floor, the larger: times 0.5 ps; the other kinds a floor of the same
# smallness (capacitance 0.001 fF, energy 0.01 fJ, leakage 0.01 pW, area 0). Index
# values and every other attribute must be equal. A group or attribute on one side
# only is a miss. Prints each miss; exit 0 when there is none, 1 otherwise.
source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval cmp {
    variable rel 0.01
    variable floor      ;# absolute floor per kind, in the files' units
    variable figures 0
    variable misses {}
}

# SI value of a unit string such as "1ns", "1nW"
proc cmp::si {s} {
    array set mult {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0 k 1e3}
    if {![regexp {^\s*([0-9.eE+-]*)\s*([fpnumk]?)([a-zA-Z]+)\s*$} $s -> n pre base]} { error "unit '$s'" }
    if {$n eq ""} { set n 1 }
    return [expr {$n * $mult($pre)}]
}

# kind of a figure by the group holding it (tables) or its attribute name
proc cmp::kind {gtype name} {
    switch -glob -- $gtype {
        cell_rise - cell_fall - rise_transition - fall_transition -
        rise_constraint - fall_constraint { return time }
        rise_power - fall_power { return energy }
    }
    switch -- $name {
        capacitance - rise_capacitance - fall_capacitance - max_capacitance { return cap }
        max_transition { return time }
        value - cell_leakage_power { return [expr {$gtype eq "leakage_power" || $name eq "cell_leakage_power" ? "leak" : "exact"}] }
        area { return area }
    }
    return exact
}

proc cmp::miss {path msg} { variable misses; lappend misses "$path: $msg" }

proc cmp::num {path kind a b} {
    variable rel; variable floor; variable figures
    incr figures
    if {![string is double -strict $a] || ![string is double -strict $b]} {
        cmp::miss $path "not a number ('$a', '$b')"; return
    }
    set tol [expr {max($rel * abs($a), $floor($kind))}]
    if {abs($b - $a) > $tol} {
        cmp::miss $path [format "%s %s against %s (%.3g%%, allowed %.3g)" $kind $b $a \
            [expr {$a == 0 ? 0.0 : 100.0 * ($b - $a) / abs($a)}] $tol]
    }
}

# identity of a child item among its siblings
proc cmp::key {it} {
    lassign $it kind name a body
    switch -- $kind {
        attr  { return "$name" }
        cattr { return [expr {$name in {index_1 index_2 index_3 values} ? $name : "$name\([join $a ,])"}] }
        group {
            set k "$name\([join $a ,])"
            foreach at {related_pin timing_type related_output_pin when} {
                set v [lib::attr $it $at ""]
                if {$v ne ""} { append k " $at=$v" }
            }
            return $k
        }
    }
}

proc cmp::index {g} {
    set d [dict create]
    foreach it [lib::body $g] {
        set k [cmp::key $it]
        if {[dict exists $d $k]} { cmp::miss "[lindex $g 1]([join [lindex $g 2] ,])" "'$k' twice"; continue }
        dict set d $k $it
    }
    return $d
}

proc cmp::group {path ra ca} {
    set gtype [lindex $ra 1]
    set rd [cmp::index $ra]; set cd [cmp::index $ca]
    dict for {k r} $rd {
        if {![dict exists $cd $k]} { cmp::miss "$path/$k" "missing in the candidate"; continue }
        set c [dict get $cd $k]
        switch -- [lindex $r 0] {
            group { cmp::group "$path/$k" $r $c }
            attr {
                set kind [cmp::kind $gtype [lindex $r 1]]
                if {$kind eq "exact"} {
                    if {[lindex $r 2] ne [lindex $c 2]} { cmp::miss "$path/$k" "'[lindex $c 2]' against '[lindex $r 2]'" }
                } else { cmp::num "$path/$k" $kind [lindex $r 2] [lindex $c 2] }
            }
            cattr {
                if {[lindex $r 1] eq "values" && [cmp::kind $gtype values] ne "exact"} {
                    set rv [lmap x [lindex $r 2] {lib::numlist $x}]
                    set cv [lmap x [lindex $c 2] {lib::numlist $x}]
                    if {[llength [join $rv]] != [llength [join $cv]] || [llength $rv] != [llength $cv]} {
                        cmp::miss "$path/values" "table shape differs"; continue
                    }
                    set i 0
                    foreach a [join $rv] b [join $cv] {
                        cmp::num "$path/values\[$i\]" [cmp::kind $gtype values] $a $b; incr i
                    }
                } elseif {[lindex $r 2] ne [lindex $c 2]} {
                    cmp::miss "$path/$k" "'[lindex $c 2]' against '[lindex $r 2]'"
                }
            }
        }
    }
    dict for {k c} $cd {
        if {![dict exists $rd $k]} { cmp::miss "$path/$k" "missing in the reference" }
    }
}

proc cmp::run {ref cand} {
    variable floor
    set r [lib::read $ref]; set c [lib::read $cand]
    # floors in the reference's units
    set t [cmp::si [lib::attr $r time_unit]]
    set cap [lib::cattr $r capacitive_load_unit]
    set cu [expr {[lindex $cap 0] * [cmp::si 1[lindex $cap 1]]}]
    set lu [cmp::si [lib::attr $r leakage_power_unit]]
    set v [cmp::si [lib::attr $r voltage_unit]]
    array set floor [list time [expr {$cmp::time_ps * 1e-12 / $t}] cap [expr {1e-18 / $cu}] \
        energy [expr {1e-17 / ($cu * $v * $v)}] leak [expr {1e-14 / $lu}] area 0.0]
    if {[lindex $r 2] ne [lindex $c 2]} { cmp::miss library "name [lindex $c 2] against [lindex $r 2]" }
    cmp::group "library" $r $c
}

if {[info exists argv0] && [file tail $argv0] eq "lib_compare.tcl"} {
    set cmp::time_ps 0.5
    if {[llength $argv] < 2} { puts stderr "usage: lib_compare.tcl REFERENCE CANDIDATE \[-rel R\] \[-time_ps T\]"; exit 2 }
    lassign $argv ref cand
    foreach {k v} [lrange $argv 2 end] {
        switch -- $k { -rel { set cmp::rel $v } -time_ps { set cmp::time_ps $v } default { puts stderr "unknown $k"; exit 2 } }
    }
    if {[catch {cmp::run $ref $cand} err]} { puts "ERROR $err"; exit 2 }
    foreach m [lrange $cmp::misses 0 49] { puts "MISS $m" }
    if {[llength $cmp::misses] > 50} { puts "... [expr {[llength $cmp::misses] - 50}] more" }
    puts "[file tail $cand] against [file tail $ref]: $cmp::figures figures compared (within [expr {100 * $cmp::rel}]% or [set cmp::time_ps] ps), [llength $cmp::misses] misses"
    exit [expr {[llength $cmp::misses] ? 1 : 0}]
}
