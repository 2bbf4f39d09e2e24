# A wrong netlist for the LVS gate's failing case: at the first instance of CELL whose pins
# PIN1 and PIN2 are on different nets, the two nets are swapped.
# usage: tclsh swap_nets.tcl IN.v OUT.v CELL PIN1 PIN2   (prints the instance and the nets)
lassign $argv in out cell p1 p2
set f [open $in]; set text [read $f]; close $f
set start 0
while {[regexp -indices -start $start "(?:^|\n)\\s*$cell\\s+(\\S+)\\s*\\((\[^;\]*)\\);" $text all inst body]} {
    set start [expr {[lindex $all 1] + 1}]
    set b [string range $text {*}$body]
    if {![regexp "\\.$p1\\s*\\(\\s*(\[^)\\s\]+)\\s*\\)" $b -> n1]} continue
    if {![regexp "\\.$p2\\s*\\(\\s*(\[^)\\s\]+)\\s*\\)" $b -> n2]} continue
    if {$n1 eq $n2} continue
    regsub "\\.$p1\\s*\\(\\s*\[^)\\s\]+\\s*\\)" $b ".$p1\(@@1@@\)" b
    regsub "\\.$p2\\s*\\(\\s*\[^)\\s\]+\\s*\\)" $b ".$p2\($n1\)" b
    set b [string map [list @@1@@ $n2] $b]
    set text [string replace $text {*}$body $b]
    set f [open $out w]; puts -nonewline $f $text; close $f
    puts "swap_nets.tcl: [string range $text {*}$inst] ($cell): $p1 $n1 <-> $p2 $n2"
    exit 0
}
puts stderr "swap_nets.tcl: no instance of $cell with $p1 and $p2 on different nets"
exit 2
