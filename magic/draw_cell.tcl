# Runs a cell's drawing script (cells/<cell>/<cell>.tcl) and saves <cell>.mag in OG_OUT.
# Env: OG_CELL, OG_OUT; OG_SRC names another folder for the script (studies/).
source [file join [file dirname [info script]] draw.tcl]
if {[catch {
    og::kit
    set src [file join $og::root cells $env(OG_CELL)]
    if {[info exists env(OG_SRC)]} { set src [file normalize $env(OG_SRC)] }
    file mkdir $env(OG_OUT)
    cd $env(OG_OUT)
    source [file join $src $env(OG_CELL).tcl]
} err]} {
    puts stderr "draw_cell.tcl: $err"
    exit 2
}
quit -noprompt
