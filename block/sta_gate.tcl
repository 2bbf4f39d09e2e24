# Timing gate on an STA summary (sta.tcl): every corner of corners.rules present,
# setup and hold slack >= 0, no max slew / fanout / capacitance violations, every
# driver annotated with parasitics, no net with more loads than the loaded fanout limit.
# Usage: tclsh block/sta_gate.tcl SUMMARY; exit 1 on a miss.
source [file join [file dirname [info script]] .. common rules.tcl]
set fh [open [lindex $argv 0]]
set rows {}
foreach l [split [read $fh] \n] {
    if {[string match #* $l] || [string trim $l] eq ""} continue
    dict set rows [lindex $l 0] [lrange $l 1 end]
}
close $fh
set bad 0
if {![dict exists $rows max_net_fanout]} {
    puts "FAIL max_net_fanout not reported"; incr bad
} else {
    lassign [dict get $rows max_net_fanout] fo net limit
    set ok [expr {[string is double -strict $limit] && $fo <= $limit}]
    puts "[expr {$ok ? {pass} : {FAIL}}] most loads on a net: $fo ($net), limit $limit"
    if {!$ok} { incr bad }
}
foreach c [og::corner_names] {
    if {![dict exists $rows $c]} { puts "FAIL $c: not reported"; incr bad; continue }
    lassign [dict get $rows $c] setup hold tns slew fanout cap unann
    set miss {}
    if {$setup < 0} { lappend miss "setup slack $setup" }
    if {$hold < 0} { lappend miss "hold slack $hold" }
    if {$slew || $fanout || $cap} { lappend miss "$slew slew, $fanout fanout, $cap capacitance violations" }
    if {$unann ne "0"} { lappend miss "$unann drivers without parasitics" }
    puts "[expr {$miss eq {} ? {pass} : {FAIL}}] $c setup $setup hold $hold tns $tns [join $miss {; }]"
    if {$miss ne ""} { incr bad }
}
exit [expr {$bad > 0}]
