# Magic batch script: C-only extraction (ground and coupling capacitance, no resistance)
# of a copy of layout v0, kept outside the repository, for the sizing bench's wiring
# estimate. Env: OG_SRC (folder holding og_sdfso_4.mag), OG_OUT (output folder).
#   git show <commit>:cells/og_sdfso_4/og_sdfso_4.mag > $SCRATCH/v0/og_sdfso_4.mag
#   OG_SRC=$SCRATCH/v0 OG_OUT=$SCRATCH/v0/ext magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/$PDK/libs.tech/magic/sky130A.magicrc \
#     cells/og_sdfso_4/sizing/extract_v0.tcl </dev/null
# writes $OG_OUT/og_sdfso_4.c.spice; wiring.tcl reads it.
proc run {} {
    global env
    set out [file normalize $env(OG_OUT)]
    file mkdir $out
    # by path: a .mag of the same name elsewhere must not be picked up
    load [file join [file normalize $env(OG_SRC)] og_sdfso_4]
    select top cell
    cd $out
    extract path $out
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all
    # 'ext2spice lvs' would reset the threshold; every capacitor is wanted
    ext2spice cthresh 0
    ext2spice -p $out -o $out/og_sdfso_4.c.spice
}
if {[catch run err]} { puts stderr "extract_v0.tcl: $err"; exit 2 }
quit -noprompt
