# Views of one cell from its committed .mag: GDS, LEF macro, LVS netlist, CDL and the
# R+C extracted netlist. Env: OG_CELL, OG_SRC (folder of the .mag), OG_OUT.
source [file join [file dirname [info script]] .. common rules.tcl]
source [file join [file dirname [info script]] extract.tcl]

proc run {} {
    global env
    set kit [og::kit]
    set cell $env(OG_CELL)
    set out [file normalize $env(OG_OUT)]
    file mkdir $out
    # load by path: a stray .mag of the same name elsewhere must never be picked up
    load [file join [file normalize $env(OG_SRC)] $cell]
    select top cell

    # GDS as Magic writes it (its timestamps are stripped later by klayout)
    gds write $out/$cell.magic.gds

    # LEF macro: CLASS, SITE, SYMMETRY and SIZE come from the cell's properties
    lef write $out/$cell.lef

    og::lvs_netlist $cell $out
    og::rc_netlist $cell $out
}

if {[catch run err]} {
    puts stderr "views.tcl: $err"
    exit 2
}
quit -noprompt
