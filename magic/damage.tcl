# Copy of a cell with one change made by a case script, saved under the cell's own name
# in OG_OUT so that every gate runs on it unchanged. The case script sees the cell
# loaded and the drawing procedures of draw.tcl (coordinates in um).
# Env: OG_CELL, OG_SRC (folder of the .mag), OG_CASE (the case script), OG_OUT.
source [file join [file dirname [info script]] draw.tcl]
if {[catch {
    og::kit
    set cell $env(OG_CELL)
    set out [file normalize $env(OG_OUT)]
    file mkdir $out
    # work on a copy in the output folder, so that nothing else is ever overwritten
    set case [file normalize $env(OG_CASE)]
    file copy -force [file join $env(OG_SRC) $cell.mag] $out
    cd $out
    load $cell
    tech unlock scnmos
    tech unlock scpmoshvt
    snap internal
    source $case
    save $cell
} err]} {
    puts stderr "damage.tcl: $err"
    exit 2
}
quit -noprompt
