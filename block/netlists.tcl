# Routed netlists of the block from the saved database: OG_TOP.v (logic only: no
# fill or tap cells, no power ports) and OG_TOP.pwr.v (every cell, power pins
# connected; for LVS). Env: OG_OUT, OG_TOP.
source [file join [file dirname [info script]] setup.tcl]
set top [og::env OG_TOP og_block]
set out [og::env OG_OUT]
read_db [file join $out $top.odb]
set physical [list [og::r tap_cell]]
foreach lib [[ord::get_db] getLibs] {
    foreach m [$lib getMasters] {
        if {[string match ${og::hd}__fill_* [$m getName]]} { lappend physical [$m getName] }
    }
}
write_verilog -remove_cells $physical [file join $out $top.v]
write_verilog -include_pwr_gnd [file join $out $top.pwr.v]
