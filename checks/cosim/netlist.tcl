# Reading and writing the og_sdfso_4 subckt of a SPICE netlist for the damage scripts.
# Works on the hand schematic and on Magic extractions (continuation lines, R+C split
# nets such as SO.n1, either diffusion terminal on a net).

# NETLIST -> dict: pre (lines before the subckt), body (logical lines of the subckt,
# header first, continuations joined), post (from .ends on)
proc nl_read {file} {
    set f [open $file]; set text [read $f]; close $f
    set logical {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $logical]} {
            lset logical end "[lindex $logical end] [string range $line 1 end]"
        } else {
            lappend logical $line
        }
    }
    set a -1; set b -1
    for {set i 0} {$i < [llength $logical]} {incr i} {
        set w [lindex [lindex $logical $i] 0]
        if {[string tolower $w] eq ".subckt" && [lindex [lindex $logical $i] 1] eq "og_sdfso_4"} { set a $i }
        if {$a >= 0 && $b < 0 && [string tolower $w] eq ".ends"} { set b $i }
    }
    if {$a < 0 || $b < 0} { error "$file has no .subckt og_sdfso_4 ... .ends" }
    return [dict create pre [lrange $logical 0 [expr {$a - 1}]] body [lrange $logical $a [expr {$b - 1}]] \
        post [lrange $logical $b end]]
}
proc nl_write {nl file} {
    set f [open $file w]
    puts -nonewline $f [join [concat [dict get $nl pre] [dict get $nl body] [dict get $nl post]] \n]
    close $f
}
# a MOSFET line: {name d g s b model} or {} (X or M element with a sky130 fet model)
proc nl_fet {line} {
    if {![regexp -nocase {^[xm]} [lindex $line 0]] || [llength $line] < 6} { return {} }
    if {![regexp {^sky130_fd_pr__(special_)?[np]fet} [lindex $line 5]]} { return {} }
    return [lrange $line 0 5]
}
