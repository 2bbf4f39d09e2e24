# Scan-chain check of a linked design (OpenROAD): from every scan-in port si / si[k]
# follow SI <- SO through og_sdfso_4 cells (and any hd buffers or delay cells
# between them) to a scan-out port so / so[k]. Every og_sdfso_4 must be on exactly
# one chain; Q must feed logic only (never an SI); SO must feed only the next SI or
# the scan-out port.
# og::scan_chains -> dict: chains (list of lengths), cells, on_chains, errors (list)
source [file join [file dirname [info script]] setup.tcl]

proc og::scan_chains {} {
    set block [ord::get_db_block]
    set errors {}
    set seen {}
    set lengths {}
    set ogs {}
    foreach inst [$block getInsts] { if {[[$inst getMaster] getName] eq "og_sdfso_4"} { lappend ogs $inst } }
    set sis {}
    foreach bt [$block getBTerms] { if {[regexp {^si(\[\d+\])?$} [$bt getName]]} { lappend sis [$bt getName] } }
    foreach name [lsort -dictionary $sis] {
        set bt [$block findBTerm $name]
        set net [$bt getNet]
        set n 0
        while 1 {
            set loads [og::sinks $net]
            if {[llength $loads] != 1} {
                lappend errors "chain from [$bt getName]: net [$net getName] has [llength $loads] loads after $n cells"; break
            }
            set l [lindex $loads 0]
            if {[lindex $l 0] eq "port"} {
                if {![regexp {^so(\[\d+\])?$} [lindex $l 1]]} { lappend errors "chain from [$bt getName] ends at port [lindex $l 1]" }
                break
            }
            lassign $l - inst pin
            if {[[$inst getMaster] getName] ne "og_sdfso_4"} {
                lappend errors "chain from [$bt getName] reaches [$inst getName]/$pin ([[$inst getMaster] getName])"; break
            }
            if {$pin ne "SI"} { lappend errors "chain from [$bt getName] enters [$inst getName] at $pin"; break }
            if {[dict exists $seen [$inst getName]]} { lappend errors "[$inst getName] on two chains or a loop"; break }
            dict set seen [$inst getName] 1
            incr n
            set net [[$inst findITerm SO] getNet]
            if {$net eq "NULL"} { lappend errors "[$inst getName]/SO unconnected"; break }
        }
        lappend lengths $n
    }
    foreach inst $ogs {
        set q [[$inst findITerm Q] getNet]
        if {$q eq "NULL"} { lappend errors "[$inst getName]/Q unconnected"; continue }
        set loads [og::sinks $q]
        if {[llength $loads] == 0} { lappend errors "[$inst getName]/Q drives nothing" }
        foreach l $loads {
            if {[lindex $l 0] eq "pin" && [[[lindex $l 1] getMaster] getName] eq "og_sdfso_4" && [lindex $l 2] eq "SI"} {
                lappend errors "[$inst getName]/Q feeds [[lindex $l 1] getName]/SI"
            }
        }
    }
    return [dict create chains $lengths cells [llength $ogs] on_chains [dict size $seen] errors $errors]
}

# loads of a net, looking through buffers and delay cells: {pin inst mterm} or {port name}
proc og::sinks {net} {
    set out {}
    foreach it [$net getITerms] {
        if {![$it isInputSignal]} continue
        set inst [$it getInst]
        set m [[$inst getMaster] getName]
        if {[regexp {__(buf|clkbuf|dlygate\w*|dlymetal\w*)_\d+$} $m]} {
            foreach o [$inst getITerms] {
                if {[$o isOutputSignal] && [$o getNet] ne "NULL"} { lappend out {*}[og::sinks [$o getNet]] }
            }
        } else {
            lappend out [list pin $inst [[$it getMTerm] getName]]
        }
    }
    foreach bt [$net getBTerms] { if {[$bt getIoType] eq "OUTPUT"} { lappend out [list port [$bt getName]] } }
    return $out
}

proc og::report_chains {d} {
    # nothing to follow (no scan-in port, no og_sdfso_4) is a miss, not a clean design
    if {[llength [dict get $d chains]] == 0} { dict lappend d errors "no scan-in port si or si\[k\]" }
    if {[dict get $d cells] == 0} { dict lappend d errors "no og_sdfso_4" }
    set fail [expr {[llength [dict get $d errors]] > 0 || [dict get $d on_chains] != [dict get $d cells]}]
    puts "gate chains [expr {$fail ? {FAIL} : {pass}}] chains=[llength [dict get $d chains]] lengths=[join [dict get $d chains] ,] cells=[dict get $d cells] on_chains=[dict get $d on_chains]"
    foreach e [lrange [dict get $d errors] 0 19] { puts "  > $e" }
    return $fail
}

# as a script: OG_ODB (a database) or OG_NETLIST + OG_TOP (a netlist); exit 1 on a miss
if {[info exists ::og_chains_no_run]} return
if {[og::env OG_ODB none] ne "none"} {
    read_db [og::env OG_ODB]
} else {
    og::read_lefs
    read_verilog [og::env OG_NETLIST]
    link_design [og::env OG_TOP]
}
exit [og::report_chains [og::scan_chains]]
