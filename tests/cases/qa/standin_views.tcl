# Magic views of a stand-in GDS, made the way the library's own views are: LEF (-toplayer),
# LVS netlist, and a library LEF (SITE + macro). So the QA cases see Magic's formats.
# Usage: magic -dnull -noconsole -rcfile <kit magicrc> standin_views.tcl  with env
#   QA_GDS (input), QA_OUT (folder), QA_CELL (cell name)
if {[catch {
    source [file join [file dirname [info script]] .. .. .. common rules.tcl]
    og::kit
    set cell $::env(QA_CELL)
    set out [file normalize $::env(QA_OUT)]
    cd $out
    gds read [file normalize $::env(QA_GDS)]
    load $cell
    select top cell
    # the frame comes from the GDS boundary; these are what 'lef write' takes from the cell
    set bb [property FIXED_BBOX]
    if {$bb eq ""} { error "GDS read left no FIXED_BBOX on $cell" }
    property LEFclass CORE
    property LEFsite [og::r site]
    property LEFsymmetry "X Y"
    lef write $cell.lef -toplayer
    extract do local
    extract no capacitance
    extract no coupling
    extract all
    ext2spice lvs
    ext2spice -o $cell.lvs.spice

    # library LEF: the SITE, then the macro of the cell LEF
    set f [open $cell.lef]; set mac [read $f]; close $f
    set a [string first "MACRO $cell" $mac]
    set b [string first "END LIBRARY" $mac]
    set lib [open ogle.lef w]
    puts $lib [string range $mac 0 [expr {$a - 1}]][join [list \
        "SITE [og::r site]" "  CLASS CORE ;" "  SYMMETRY Y ;" \
        "  SIZE [og::r site_width] BY [og::r cell_height] ;" "END [og::r site]" ""] "\n"]
    puts -nonewline $lib [string range $mac $a end]
    close $lib
} err]} { puts stderr $err; exit 2 }
quit -noprompt
