# RC extraction of the routed block for one corner with OpenRCX and the kit's rules
# for that corner's RC (corners.rules: tt -> nom, ss -> max).
# Env: OG_OUT (folder of OG_TOP.odb), OG_TOP, OG_CORNER. Writes OG_OUT/OG_TOP.<corner>.spef.
source [file join [file dirname [info script]] setup.tcl]
set top [og::env OG_TOP og_block]
set out [og::env OG_OUT]
set corner [og::env OG_CORNER]
read_db [file join $out $top.odb]
define_process_corner -ext_model_index 0 [dict get [og::corner $corner] rc]
extract_parasitics -ext_model_file [og::rc_rules $corner]
write_spef [file join $out $top.$corner.spef]
