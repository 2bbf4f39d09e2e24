# Runs a cell's drawing script (cells/<cell>/<cell>.tcl) and saves <cell>.mag in OG_OUT.
# Env: OG_CELL, OG_OUT.
source [file join [file dirname [info script]] draw.tcl]
if {[catch {
    og::kit
    file mkdir $env(OG_OUT)
    cd $env(OG_OUT)
    source [file join $og::root cells $env(OG_CELL) $env(OG_CELL).tcl]
} err]} {
    puts stderr "draw_cell.tcl: $err"
    exit 2
}
quit -noprompt
