# Verilog for netgen: escaped identifiers (\name ending at white space) renamed to plain ones.
# netgen mis-reads names such as \ctrl.state.out[0]$_DFF_P_ (a bus bit to it), so every escaped
# name becomes esc<N>_<name with [^A-Za-z0-9_] as _>; N keeps the names apart.
# Only internal names are escaped in the flow's netlists; a renamed top port would not match the
# layout's labels, so a module port that is escaped stops the run.
# usage: tclsh unescape.tcl IN.v OUT.v
lassign $argv in out
set f [open $in]; set text [read $f]; close $f

set names [dict create]
set result ""
set pos 0
while {[regexp -indices -start $pos {\\(\S+)} $text all name]} {
    lassign $all a b
    set old [string range $text {*}$name]
    if {![dict exists $names $old]} {
        regsub -all {[^A-Za-z0-9_]} $old _ plain
        dict set names $old "esc[dict size $names]_$plain"
    }
    append result [string range $text $pos [expr {$a - 1}]] [dict get $names $old]
    set pos [expr {$b + 1}]
}
append result [string range $text $pos end]

# module headers: "module NAME (ports);" must be free of escapes
foreach {m ports} [regexp -all -inline {module\s+\S+\s*\(([^;]*)\);} $text] {
    if {[string first "\\" $ports] >= 0} {
        puts stderr "unescape.tcl: escaped port in $in: [string trim $ports]"
        exit 2
    }
}
set f [open $out w]; puts -nonewline $f $result; close $f
puts "unescape.tcl: [dict size $names] names renamed"
