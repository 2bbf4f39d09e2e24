# Extraction procedures shared by views.tcl and lvs_netlist.tcl.

# LVS netlist: devices and connectivity only.
proc og::lvs_netlist {cell out} {
    file mkdir $out/lvs
    cd $out/lvs
    extract path $out/lvs
    extract no capacitance
    extract no coupling
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice -p $out/lvs -o $out/$cell.lvs.spice
}

# R+C netlist for characterisation ('ext2spice lvs' resets the thresholds, so it comes
# before them; extresist finds nothing unless the top cell is selected).
proc og::rc_netlist {cell out} {
    file mkdir $out/rcx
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
