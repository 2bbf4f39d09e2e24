# Deliberate test bug (F4), written to a copy of an og_sdfso_4 netlist (IN is never changed):
# breaks the SO buffer's input (cut). The SO inverter is
# found as the MOSFETs with a diffusion on the SO net (SO and, in an R+C extraction,
# every node joined to SO through resistors); their gates move to a new node tied to
# VGND, so SO stays high whatever the state.
# Usage: tclsh checks/cosim/damage_cut_so.tcl IN.spice OUT.spice
source [file join [file dirname [info script]] netlist.tcl]
lassign $argv in out
set nl [nl_read $in]
set body [dict get $nl body]

set so [dict create so 1]   ;# SPICE names are case-blind
set grew 1
while {$grew} {
    set grew 0
    foreach line $body {
        if {![regexp -nocase {^r} [lindex $line 0]] || [llength $line] < 4} continue
        lassign [string tolower $line] - a b
        if {[dict exists $so $a] != [dict exists $so $b]} { dict set so $a 1; dict set so $b 1; set grew 1 }
    }
}
set cut {}; set types {}; set gates {}
for {set i 1} {$i < [llength $body]} {incr i} {
    set fet [nl_fet [lindex $body $i]]
    if {$fet eq ""} continue
    lassign $fet name d g s b model
    if {[dict exists $so [string tolower $d]] || [dict exists $so [string tolower $s]]} {
        set line [lindex $body $i]
        lset line 2 og_cut_so
        lset body $i [join $line " "]
        lappend cut $name; dict set gates $g 1
        dict set types [expr {[string match *nfet* $model] ? "n" : "p"}] 1
    }
}
if {![dict exists $types n] || ![dict exists $types p]} {
    puts stderr "cut_so: found no n and p device on SO (SO net: [dict keys $so]; devices: $cut)"
    exit 1
}
lappend body "Vog_cut_so og_cut_so VGND 0"
dict set nl body $body
nl_write $nl $out
puts "cut_so: gates of [join $cut { }] (were on [join [dict keys $gates] { }]) tied to VGND; SO net: [join [dict keys $so] { }]"
