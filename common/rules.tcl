# Reader of the rule tables (template.rules, corners.rules) for every Tcl script:
# tclsh, Magic, netgen, OpenROAD and OpenSTA alike.
namespace eval og {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable rule
    array set rule {}
    variable corners {}
}

proc og::read_rules {path} {
    variable rule
    set f [open $path]
    while {[gets $f line] >= 0} {
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        set rule([lindex $line 0]) [lrange $line 1 end]
    }
    close $f
}

# og::r NAME -> value of a template rule; an unknown name is an error, never a default.
proc og::r {name} {
    variable rule
    if {![info exists rule($name)]} { error "template.rules has no rule '$name'" }
    set v $rule($name)
    if {[llength $v] == 1} { return [lindex $v 0] }
    return $v
}

proc og::read_corners {path} {
    variable corners
    set corners {}
    set f [open $path]
    while {[gets $f line] >= 0} {
        set line [string trim [lindex [split $line #] 0]]
        if {[lindex $line 0] ne "corner"} continue
        set d [dict create name [lindex $line 1]]
        foreach {k v} [lrange $line 2 end] { dict set d $k $v }
        lappend corners $d
    }
    close $f
}

# og::corner NAME -> dict (section vdd temp rc hd_liberty)
proc og::corner {name} {
    variable corners
    foreach c $corners { if {[dict get $c name] eq $name} { return $c } }
    error "corners.rules has no corner '$name'"
}
proc og::corner_names {} {
    variable corners
    set l {}
    foreach c $corners { lappend l [dict get $c name] }
    return $l
}

# Stop with a clear 'nokit' message when the kit is not the one the library is built for.
proc og::kit {} {
    set want [og::r kit]
    if {![info exists ::env(PDK_ROOT)] || ![info exists ::env(PDK)]} {
        puts stderr "nokit: PDK_ROOT and PDK must name the $want kit"; exit 3
    }
    if {$::env(PDK) ne $want || ![file isdirectory [file join $::env(PDK_ROOT) $::env(PDK) libs.tech]]} {
        puts stderr "nokit: kit '$::env(PDK)' under '$::env(PDK_ROOT)' is not $want; OGLE is drawn for $want only"
        exit 3
    }
    return [file join $::env(PDK_ROOT) $::env(PDK)]
}

og::read_rules [file join $og::root template.rules]
og::read_corners [file join $og::root corners.rules]
