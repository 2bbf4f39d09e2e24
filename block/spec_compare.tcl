# Compares a spec read-back (spec.tcl) with the expected table; prints one line a
# key (ok / MISMATCH) and exits 1 on any mismatch, missing key or key read back that
# the table does not expect; a table or read-back that is missing or empty is a miss.
# Usage: tclsh block/spec_compare.tcl [-no_rc] EXPECTED READBACK [DECK=REFERENCE_READBACK ...]
# (-no_rc: a read-back without parasitics, e.g. the flow's; the rc rows are skipped)
# Numbers compare to 1e-6; "rc CORNER DECK" rows are decided by matching each
# corner's wire capacitance with the reference extraction of each deck (to 1e-5
# relative, and it must match exactly one deck).
set no_rc [expr {[lindex $argv 0] eq "-no_rc"}]
if {$no_rc} { set argv [lrange $argv 1 end] }
lassign $argv expected readback
proc table {what file} {
    if {![file exists $file]} { puts "spec FAIL: $what $file missing"; exit 1 }
    set t {}
    set fh [open $file]
    foreach l [split [read $fh] \n] {
        set l [string trim [lindex [split $l #] 0]]
        if {$l ne ""} { lappend t $l }
    }
    close $fh
    if {![llength $t]} { puts "spec FAIL: $what $file has no rows"; exit 1 }
    return $t
}
proc same {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b {
        if {[string is double -strict $x] && [string is double -strict $y]} {
            if {abs($x - $y) > 1e-6} { return 0 }
        } elseif {$x ne $y} { return 0 }
    }
    return 1
}
set got {}
foreach l [table read-back $readback] {
    # keys with an object (clock or corner) name keep it in the key
    if {[lindex $l 0] in {clock_port clock_period clock_uncertainty_setup clock_uncertainty_hold clock_transition wire_cap_pf}} {
        dict set got "[lindex $l 0] [lindex $l 1]" [lrange $l 2 end]
    } else {
        dict set got [lindex $l 0] [lrange $l 1 end]
    }
}
set refs {}
foreach a [lrange $argv 2 end] {
    lassign [split $a =] deck file
    foreach l [table reference $file] { if {[lindex $l 0] eq "wire_cap_pf"} { dict set refs $deck [lindex $l 2] } }
}
dict for {k v} $got {
    if {![string match "wire_cap_pf *" $k]} continue
    set match {}
    dict for {deck c} $refs { if {abs($v - $c) <= 1e-5 * abs($c)} { lappend match $deck } }
    dict set got "rc [lindex $k 1]" [expr {[llength $match] == 1 ? $match : "?([join $match ,])"}]
}
set bad 0
set want_keys {}
foreach l [table "expected table" $expected] {
    if {$no_rc && [lindex $l 0] eq "rc"} continue
    if {[lindex $l 0] in {clock_port clock_period clock_uncertainty_setup clock_uncertainty_hold clock_transition rc}} {
        set k [lrange $l 0 1]; set want [lrange $l 2 end]
    } else {
        set k [lindex $l 0]; set want [lrange $l 1 end]
    }
    lappend want_keys $k
    if {![dict exists $got $k]} {
        puts "MISSING  $k: expected $want, not read back"; incr bad; continue
    }
    set v [dict get $got $k]
    if {[same $want $v]} { puts "ok       $k = $v" } else { puts "MISMATCH $k: expected $want, read back $v"; incr bad }
}
# what the tools hold must all be expected: a row the table lacks (a table cut short, a
# constraint added) is a mismatch too; the counts of ports and the capacitance sums only
# serve the rows above
dict for {k v} $got {
    if {$k in $want_keys || $k in {data_inputs outputs} || [string match "wire_cap_pf *" $k]} continue
    if {$no_rc && [string match "rc *" $k]} continue
    puts "UNEXPECTED $k = $v: read back, not in the expected table"; incr bad
}
puts "[expr {$bad ? "spec FAIL: $bad mismatches" : "spec pass"}]"
exit [expr {$bad > 0}]
