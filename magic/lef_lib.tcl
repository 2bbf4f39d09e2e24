# Library LEF: the OGLE site, then each cell's macro as Magic wrote it, made sure of two
# things: each signal pin has the DIRECTION of its port in the .mag (Magic's own for
# og_sdfso_4), and only li1 stays in a signal pin's ports (any other layer of the net is an
# obstruction to the router, not an access point; og_sdfso_4's signal pins are li1 only).
# The LEF check's lef.macro (checks/qa/lef_check.py) holds the result to Magic's macro.
# Usage: tclsh lef_lib.tcl OUT.lef CELL:MAGFILE:LEFFILE ...
source [file join [file dirname [info script]] .. common rules.tcl]

proc port_classes {mag} {
    set f [open $mag]; set txt [read $f]; close $f
    set cls {}
    set name ""
    foreach line [split $txt \n] {
        if {[regexp {^[rf]label \S+ .* (\S+)$} $line -> n]} { set name $n; continue }
        if {$name ne "" && [regexp {^port \d+ \S+ (\S+) (\S+)} $line -> use class]} {
            dict set cls $name $class
        }
        set name ""
    }
    return $cls
}

proc fix_macro {lef mag} {
    set dirs {input INPUT output OUTPUT bidirectional INOUT inout INOUT tristate OUTPUT}
    set cls [port_classes $mag]
    set pinlayer [og::r pin_layer]
    set f [open $lef]; set lines [split [read $f] \n]; close $f
    set out {}; set obs {}
    set in_macro 0; set pin ""; set keep 1; set use ""
    foreach line $lines {
        set t [string trim $line]
        if {[regexp {^MACRO } $t]} { set in_macro 1 }
        if {!$in_macro} continue
        if {[regexp {^PIN (\S+)} $t -> pin]} {
            lappend out $line
            if {[dict exists $cls $pin]} {
                set c [dict get $cls $pin]
                if {[dict exists $dirs $c]} { lappend out "    DIRECTION [dict get $dirs $c] ;" }
            }
            continue
        }
        if {$pin ne ""} {
            if {[regexp {^DIRECTION} $t]} continue
            if {[regexp {^USE (\S+)} $t -> use]} { set use [string trimright $use " ;"] }
            if {[regexp {^END (\S+)$} $t -> e] && $e eq $pin} { set pin ""; set keep 1; lappend out $line; continue }
            if {[regexp {^LAYER (\S+)} $t -> layer]} {
                set keep [expr {$use ne "SIGNAL" && $use ne "CLOCK" || $layer eq $pinlayer}]
                if {!$keep} { lappend obs "      LAYER $layer ;" }
                if {$keep} { lappend out $line }
                continue
            }
            if {[regexp {^RECT} $t] && !$keep} { lappend obs $line; continue }
            lappend out $line
            continue
        }
        if {$t eq "OBS" && [llength $obs]} {
            lappend out $line
            foreach o $obs { lappend out $o }
            set obs {}
            continue
        }
        if {$t eq "END LIBRARY"} break
        lappend out $line
    }
    return [join $out \n]
}

if {[catch {
    set outfile [lindex $argv 0]
    set site [og::r site]
    set o [open $outfile w]
    puts $o "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR \"/\" ;\n  BUSBITCHARS \"\[\]\" ;\n"
    puts $o "SITE $site\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE [format %.3f [og::r site_width]] BY [format %.3f [og::r cell_height]] ;\nEND $site\n"
    foreach spec [lrange $argv 1 end] {
        lassign [split $spec :] cell mag lef
        puts $o [fix_macro $lef $mag]
        puts $o ""
    }
    puts $o "END LIBRARY"
    close $o
} err]} {
    puts stderr "lef_lib.tcl: $err"
    exit 2
}
