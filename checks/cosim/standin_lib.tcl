# Stand-in Liberty for og_sdfso_4 at one corner, written under build/ only, used until
# the characterised lib/ogle__<corner>.lib exists. It is the kit's sdfxtp_4 entry of the
# corner's hd Liberty with the pins renamed (SCD->SI, SCE->SE) and an SO pin whose arcs
# are Q's slowed by a stated factor, so that a Q/SO mix-up in the model is visible.
# None of its numbers describe og_sdfso_4.
# Usage: tclsh checks/cosim/standin_lib.tcl CORNER OUT.lib
source [file join [file dirname [info script]] .. .. common rules.tcl]
set kit [og::kit]
lassign $argv corner out
set hd [file join $kit libs.ref [og::r hd_lib] lib [dict get [og::corner $corner] hd_liberty]]
set so_factor 1.25
set src_cell "[og::r hd_lib]__sdfxtp_4"

# text of the group whose opening brace is at or after index i, up to its closing brace
proc group_end {text i} {
    set open [string first "\{" $text $i]
    set depth 0
    set n [string length $text]
    for {set k $open} {$k < $n} {incr k} {
        switch -- [string index $text $k] {
            "\{" { incr depth }
            "\}" { if {[incr depth -1] == 0} { return $k } }
        }
    }
    error "unbalanced braces after $i"
}

set f [open $hd]; set lib [read $f]; close $f
set first_cell [string first "\n    cell (" $lib]
set head [string range $lib 0 $first_cell]
regsub {library \("[^"]*"\)} $head "library (\"[og::r library]__$corner\")" head

set i [string first "cell (\"$src_cell\")" $lib]
if {$i < 0} { puts stderr "no $src_cell in $hd"; exit 1 }
set cell [string range $lib $i [group_end $lib $i]]
set cell [string map [list $src_cell og_sdfso_4 "sky130_fd_sc_hd__sdfxtp" og_sdfso] $cell]
regsub -all {\mSCD\M} $cell SI cell
regsub -all {\mSCE\M} $cell SE cell

# SO: a copy of the Q pin (the first one, not the test_cell's) with slower arcs
set q0 [string first "pin (\"Q\")" $cell]
set q1 [group_end $cell $q0]
set so [string map {"pin (\"Q\")" "pin (\"SO\")"} [string range $cell $q0 $q1]]
set t0 [string first "timing ()" $so]
set t1 [group_end $so $t0]
set out_lines {}
foreach line [split [string range $so $t0 $t1] \n] {
    if {[regexp {^\s*(values\(|")} $line]} {
        set new ""
        set rest $line
        while {[regexp -indices {\-?[0-9]+\.[0-9]+} $rest m]} {
            lassign $m a b
            append new [string range $rest 0 [expr {$a - 1}]]
            append new [format %.10f [expr {[string range $rest $a $b] * $so_factor}]]
            set rest [string range $rest [expr {$b + 1}] end]
        }
        set line "$new$rest"
    }
    lappend out_lines $line
}
set so "[string range $so 0 [expr {$t0 - 1}]][join $out_lines \n][string range $so [expr {$t1 + 1}] end]"
set cell "[string range $cell 0 $q1]\n        $so[string range $cell [expr {$q1 + 1}] end]"

file mkdir [file dirname $out]
set f [open $out w]
puts $f "/* STAND-IN for og_sdfso_4 at $corner: kit $src_cell from [file tail $hd],"
puts $f "   pins SCD->SI SCE->SE, SO = Q arcs x $so_factor. Not this cell's numbers. */"
puts -nonewline $f $head
puts $f "    $cell"
puts $f "\}"
close $f
