# Timing gate on an STA summary (sta.tcl): every corner of corners.rules present,
# setup and hold slack >= 0 and finite, no max slew / fanout / capacitance violations,
# every driver annotated with parasitics, no net with more loads than the loaded fanout
# limit. The summary is read strictly: a missing or empty file, a line it does not
# know, a row with a field missing or not a number, or a row given twice is a miss.
# OpenSTA gives a slack of INF (1e30) when nothing is constrained: no path was timed,
# which is a miss too, not a pass.
# Usage: tclsh block/sta_gate.tcl SUMMARY; exit 1 on a miss.
source [file join [file dirname [info script]] .. common rules.tcl]
set file [lindex $argv 0]
if {![file exists $file]} { puts "FAIL STA summary $file missing"; exit 1 }
set fh [open $file]; set text [read $fh]; close $fh
if {[string trim $text] eq ""} { puts "FAIL STA summary $file is empty"; exit 1 }
set corners [og::corner_names]
set rows {}
set bad 0
set k 0
foreach l [split $text \n] {
    incr k
    if {[string match #* $l] || [string trim $l] eq ""} continue
    set key [lindex $l 0]
    set want [expr {$key eq "max_net_fanout" ? 4 : ($key in $corners ? 8 : 0)}]
    if {$want == 0 || [llength $l] != $want} {
        puts "FAIL STA summary line $k not understood: $l"; incr bad; continue
    }
    if {[dict exists $rows $key]} { puts "FAIL STA summary line $k: $key given twice"; incr bad; continue }
    dict set rows $key [lrange $l 1 end]
}
# a slack at or past this is OpenSTA's INF: no constrained path
set inf 1e20
if {![dict exists $rows max_net_fanout]} {
    puts "FAIL max_net_fanout not reported"; incr bad
} else {
    lassign [dict get $rows max_net_fanout] fo net limit
    set ok [expr {[string is integer -strict $fo] && [string is double -strict $limit] && $fo <= $limit}]
    puts "[expr {$ok ? {pass} : {FAIL}}] most loads on a net: $fo ($net), limit $limit"
    if {!$ok} { incr bad }
}
foreach c $corners {
    if {![dict exists $rows $c]} { puts "FAIL $c: not reported"; incr bad; continue }
    lassign [dict get $rows $c] setup hold tns slew fanout cap unann
    set miss {}
    foreach {what v} [list "setup slack" $setup "hold slack" $hold "setup tns" $tns] {
        if {![string is double -strict $v]} { lappend miss "$what '$v' is not a number" } \
        elseif {abs($v) >= $inf} { lappend miss "$what $v: no constrained path" }
    }
    foreach {what v} [list slew $slew fanout $fanout capacitance $cap "unannotated drivers" $unann] {
        if {![string is integer -strict $v]} { lappend miss "$what count '$v' is not a number" }
    }
    if {$miss eq ""} {
        if {$setup < 0} { lappend miss "setup slack $setup" }
        if {$hold < 0} { lappend miss "hold slack $hold" }
        if {$slew || $fanout || $cap} { lappend miss "$slew slew, $fanout fanout, $cap capacitance violations" }
        if {$unann != 0} { lappend miss "$unann drivers without parasitics" }
    }
    puts "[expr {$miss eq {} ? {pass} : {FAIL}}] $c setup $setup hold $hold tns $tns [join $miss {; }]"
    if {$miss ne ""} { incr bad }
}
exit [expr {$bad > 0}]
