# LVS netlist of a merged block GDS, extracted by Magic.
# magic -dnull -noconsole -rcfile <kit magicrc> extract.tcl </dev/null
# env: OG_GDS (merged GDS), OG_TOP (top cell), OG_OUT (output SPICE); run in a scratch folder.
# Magic prints Tcl errors and still exits 0: everything runs under catch and exits 2 on one.
if {[catch {
    set gds $::env(OG_GDS)
    set top $::env(OG_TOP)
    set out $::env(OG_OUT)
    drc off
    # the cell libraries in the GDS are final: keep them as read, no pcell rebuilds
    gds readonly true
    gds read $gds
    load $top
    select top cell
    # .ext files in this folder, not beside any library file
    extract do local
    extract no capacitance
    extract no coupling
    extract no resistance
    extract no adjust
    extract all
    ext2spice lvs
    ext2spice -o $out
    if {![file exists $out]} { error "no netlist written to $out" }
} err]} {
    puts stderr "extract.tcl: $err"
    exit 2
}
quit -noprompt
