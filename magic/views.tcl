# Views of one cell from its committed .mag: GDS, LEF macro, LVS netlist, CDL and the
# R+C extracted netlist. Env: OG_CELL, OG_SRC (folder of the .mag), OG_OUT.
source [file join [file dirname [info script]] .. common rules.tcl]

proc run {} {
    global env
    set kit [og::kit]
    set cell $env(OG_CELL)
    set out [file normalize $env(OG_OUT)]
    file mkdir $out $out/lvs $out/rcx
    addpath [file normalize $env(OG_SRC)]
    load $cell
    select top cell

    # GDS as Magic writes it (its timestamps are stripped later by klayout)
    gds write $out/$cell.magic.gds

    # LEF macro: CLASS, SITE, SYMMETRY and SIZE come from the cell's properties
    lef write $out/$cell.lef

    # LVS netlist: devices and connectivity only
    cd $out/lvs
    extract path $out/lvs
    extract no capacitance
    extract no coupling
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice -p $out/lvs -o $out/$cell.lvs.spice

    # R+C netlist for characterisation ('ext2spice lvs' resets the thresholds, so it
    # comes before them)
    cd $out/rcx
    extract path $out/rcx
    extract do capacitance
    extract do coupling
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim -p $out/rcx
    extresist tolerance 10
    select top cell
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
    ext2spice -p $out/rcx -o $out/$cell.rcx.spice
}

if {[catch run err]} {
    puts stderr "views.tcl: $err"
    exit 2
}
quit -noprompt
