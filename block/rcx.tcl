# RC extraction of the routed block for one corner with OpenRCX and the kit's rules
# for that corner's RC (corners.rules: tt -> nom, ss -> max).
# Env: OG_OUT (folder of OG_TOP.odb), OG_TOP, OG_CORNER; writes OG_OUT/OG_TOP.<corner>.spef.
# OG_RC=deck and OG_SPEF=file extract with that rules deck instead (the spec test's references).
source [file join [file dirname [info script]] setup.tcl]
set top [og::env OG_TOP og_block]
set out [og::env OG_OUT]
if {[og::env OG_RC none] ne "none"} {
    set rc [og::env OG_RC]
    set spef [og::env OG_SPEF]
} else {
    set corner [og::env OG_CORNER]
    set rc [dict get [og::corner $corner] rc]
    set spef [file join $out $top.$corner.spef]
}
read_db [file join $out $top.odb]
define_process_corner -ext_model_index 0 $rc
extract_parasitics -ext_model_file [file join $og::kit libs.tech openlane rules.openrcx.sky130A.$rc.calibre]
write_spef $spef
