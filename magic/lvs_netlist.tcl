# Magic LVS netlist of one cell. Env: OG_CELL, OG_SRC (folder of the .mag), OG_OUT.
source [file join [file dirname [info script]] .. common rules.tcl]
source [file join [file dirname [info script]] extract.tcl]
if {[catch {
    og::kit
    set out [file normalize $env(OG_OUT)]
    file mkdir $out
    load [file join [file normalize $env(OG_SRC)] $env(OG_CELL)]
    select top cell
    og::lvs_netlist $env(OG_CELL) $out
} err]} {
    puts stderr "lvs_netlist.tcl: $err"
    exit 2
}
quit -noprompt
