# Stand-in views of og_sdfso_4 (LEF with its site, one Liberty per corner) so the
# block flow runs before the drawn cell's lef/ogle.lef and lib/ogle__<corner>.lib
# are committed. Frame, rails and wells follow template.rules; pins are plausible
# li1 strips on the hd li1 track grid, timing numbers are rough guesses.
# Usage: tclsh block/standin.tcl OUTDIR
source [file join [file dirname [info script]] .. common rules.tcl]
set kit [og::kit]
set out [lindex $argv 0]
file mkdir $out

proc f3 {x} { format %.3f $x }
proc rect {x0 y0 x1 y1} { return "        RECT [f3 $x0] [f3 $y0] [f3 $x1] [f3 $y1] ;\n" }

# li1 track grid of the hd library (offset pitch, per axis)
set fh [open [file join $kit [og::r tracks_file]]]
while {[gets $fh l] >= 0} {
    if {[llength $l] == 4 && [lindex $l 0] eq [og::r pin_layer]} {
        set trk([lindex $l 1]) [lrange $l 2 3]
    }
}
close $fh
proc xtrk {k} { lassign $::trk(X) o p; expr {$o + $k * $p} }
proc ytrk {k} { lassign $::trk(Y) o p; expr {$o + $k * $p} }

set cell og_sdfso_4
set sw [og::r site_width]
set nsites [og::r max_sites_sdfso_4]
set w [expr {$nsites * $sw}]
set h [og::r cell_height]
set rh [og::r row_height]
set rw2 [expr {[og::r rail_width] / 2.0}]
set lw2 [expr {[og::r rail_li_width] / 2.0}]
set pw2 [expr {[og::r li_width] / 2.0}]

# pins: name direction use x-track (li1 X track index) first and last y-track;
# inputs in the lower row, outputs in the upper row, clear of the rails
set pins {
    CLK INPUT  CLOCK  1  2 5
    D   INPUT  SIGNAL 3  2 5
    SE  INPUT  SIGNAL 5  2 5
    SI  INPUT  SIGNAL 7  2 5
    SO  OUTPUT SIGNAL 9  10 13
    Q   OUTPUT SIGNAL 11 10 13
}

set L "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
append L "SITE [og::r site]\n  SYMMETRY Y ;\n  CLASS CORE ;\n  SIZE [f3 $sw] BY [f3 $h] ;\nEND [og::r site]\n\n"
append L "MACRO $cell\n  CLASS CORE ;\n  FOREIGN $cell ;\n  ORIGIN 0.000 0.000 ;\n"
append L "  SIZE [f3 $w] BY [f3 $h] ;\n  SYMMETRY X Y ;\n  SITE [og::r site] ;\n"
foreach {name dir use k j0 j1} $pins {
    set x [xtrk $k]
    append L "  PIN $name\n    DIRECTION $dir ;\n    USE $use ;\n"
    if {$dir eq "INPUT"} { append L "    ANTENNAGATEAREA 0.126000 ;\n" } else { append L "    ANTENNADIFFAREA 0.445500 ;\n" }
    append L "    PORT\n      LAYER [og::r pin_layer] ;\n"
    append L [rect [expr {$x - $pw2}] [expr {[ytrk $j0] - $pw2}] [expr {$x + $pw2}] [expr {[ytrk $j1] + $pw2}]]
    append L "    END\n  END $name\n"
}
# power: met1 rails from the rule table
foreach net {VGND VPWR} use {GROUND POWER} {
    append L "  PIN $net\n    DIRECTION INOUT ;\n    USE $use ;\n    SHAPE ABUTMENT ;\n    PORT\n      LAYER [og::r rail_layer] ;\n"
    foreach {n y} [og::r rails] {
        if {$n eq $net} { append L [rect 0 [expr {$y - $rw2}] $w [expr {$y + $rw2}]] }
    }
    append L "    END\n  END $net\n"
}
set ov [og::r nwell_overhang]
append L "  PIN VPB\n    DIRECTION INOUT ;\n    USE POWER ;\n    PORT\n      LAYER nwell ;\n"
append L [rect [expr {-$ov}] [og::r nwell_y0] [expr {$w + $ov}] [og::r nwell_y1]]
append L "    END\n  END VPB\n"
append L "  PIN VNB\n    DIRECTION INOUT ;\n    USE GROUND ;\n    PORT\n      LAYER pwell ;\n"
append L [rect 0 0 $w [og::r nwell_y0]]
append L [rect 0 [og::r nwell_y1] $w $h]
append L "    END\n  END VNB\n"
# obstructions: li1 under the outer rails and internal li1 between the pin tracks
append L "  OBS\n    LAYER li1 ;\n"
append L [rect 0 [expr {-$lw2}] $w $lw2]
append L [rect 0 [expr {$h - $lw2}] $w [expr {$h + $lw2}]]
foreach k {2 4 6 8 10 12} {
    set x [xtrk $k]
    append L [rect [expr {$x - $pw2}] [expr {[ytrk 2] - $pw2}] [expr {$x + $pw2}] [expr {[ytrk 5] + $pw2}]]
    append L [rect [expr {$x - $pw2}] [expr {[ytrk 10] - $pw2}] [expr {$x + $pw2}] [expr {[ytrk 13] + $pw2}]]
}
append L "  END\nEND $cell\n\nEND LIBRARY\n"
set fh [open [file join $out ogle.lef] w]; puts -nonewline $fh $L; close $fh

# Liberty: NLDM 2x2 tables (input slew x load); delays scaled per corner
proc tbl {kind d0 k} {
    # value = d0 + k * load (+ a small slew term), indices from the template
    set rows {}
    foreach s {0.01 1.5} {
        set r {}
        foreach c {0.0005 0.2} { lappend r [format %.4f [expr {$d0 + $k * $c + 0.05 * $s}]] }
        lappend rows "\"[join $r {, }]\""
    }
    return "$kind (\"dly_2x2\") { values ([join $rows {, }]); }"
}
proc con {kind v} { return "$kind (\"con_2x2\") { values (\"$v, $v\", \"$v, $v\"); }" }

foreach corner [og::corner_names] {
    set c [og::corner $corner]
    set v [dict get $c vdd]
    set t [dict get $c temp]
    # slow corner: everything about 2x slower
    set s [expr {$corner eq [lindex [og::corner_names] 0] ? 1.0 : 2.0}]
    set area [f3 [expr {$w * $h}]]
    set B "library (\"ogle__$corner\") {\n"
    append B "  delay_model : \"table_lookup\";\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n"
    append B "  current_unit : \"1mA\";\n  pulling_resistance_unit : \"1kohm\";\n  leakage_power_unit : \"1nW\";\n"
    append B "  capacitive_load_unit (1, pf);\n"
    append B "  nom_process : 1.0;\n  nom_temperature : $t;\n  nom_voltage : $v;\n"
    append B "  voltage_map (\"VPWR\", $v);\n  voltage_map (\"VPB\", $v);\n  voltage_map (\"VGND\", 0);\n  voltage_map (\"VNB\", 0);\n"
    append B "  operating_conditions (\"$corner\") { process : 1.0; temperature : $t; voltage : $v; }\n"
    append B "  default_operating_conditions : \"$corner\";\n  default_max_transition : 1.5;\n  default_fanout_load : 1.0;\n"
    append B "  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;\n"
    append B "  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;\n"
    append B "  slew_lower_threshold_pct_rise : 20; slew_upper_threshold_pct_rise : 80;\n"
    append B "  slew_lower_threshold_pct_fall : 20; slew_upper_threshold_pct_fall : 80;\n"
    append B "  lu_table_template (\"dly_2x2\") { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;\n"
    append B "    index_1 (\"0.01, 1.5\"); index_2 (\"0.0005, 0.2\"); }\n"
    append B "  lu_table_template (\"con_2x2\") { variable_1 : related_pin_transition; variable_2 : constrained_pin_transition;\n"
    append B "    index_1 (\"0.01, 1.5\"); index_2 (\"0.01, 1.5\"); }\n"
    append B "  cell (\"$cell\") {\n    area : $area;\n"
    append B "    pg_pin (\"VPWR\") { pg_type : primary_power; voltage_name : \"VPWR\"; related_bias_pin : \"VPB\"; }\n"
    append B "    pg_pin (\"VGND\") { pg_type : primary_ground; voltage_name : \"VGND\"; related_bias_pin : \"VNB\"; }\n"
    append B "    pg_pin (\"VPB\") { pg_type : nwell; physical_connection : device_layer; voltage_name : \"VPB\"; }\n"
    append B "    pg_pin (\"VNB\") { pg_type : pwell; physical_connection : device_layer; voltage_name : \"VNB\"; }\n"
    append B "    ff (\"IQ\", \"IQN\") { clocked_on : \"CLK\"; next_state : \"(D&!SE) | (SI&SE)\"; }\n"
    append B "    pin (\"CLK\") { direction : input; clock : true; capacitance : 0.0018; related_power_pin : \"VPWR\"; related_ground_pin : \"VGND\"; }\n"
    foreach p {D SE SI} cap {0.0018 0.0035 0.0018} {
        append B "    pin (\"$p\") { direction : input; capacitance : $cap; related_power_pin : \"VPWR\"; related_ground_pin : \"VGND\";\n"
        append B "      timing () { related_pin : \"CLK\"; timing_type : setup_rising;\n"
        append B "        [con rise_constraint [f3 [expr {0.20 * $s}]]]\n        [con fall_constraint [f3 [expr {0.25 * $s}]]] }\n"
        append B "      timing () { related_pin : \"CLK\"; timing_type : hold_rising;\n"
        append B "        [con rise_constraint [f3 [expr {-0.05 * $s}]]]\n        [con fall_constraint [f3 [expr {-0.08 * $s}]]] }\n    }\n"
    }
    foreach p {Q SO} d0 {0.30 0.35} k {2.5 9.0} mc {0.30 0.08} {
        append B "    pin (\"$p\") { direction : output; function : \"IQ\"; max_capacitance : $mc; related_power_pin : \"VPWR\"; related_ground_pin : \"VGND\";\n"
        append B "      timing () { related_pin : \"CLK\"; timing_type : rising_edge; timing_sense : non_unate;\n"
        append B "        [tbl cell_rise [expr {$d0 * $s}] [expr {$k * $s}]]\n        [tbl cell_fall [expr {$d0 * $s}] [expr {$k * $s}]]\n"
        append B "        [tbl rise_transition [expr {0.03 * $s}] [expr {2 * $k * $s}]]\n        [tbl fall_transition [expr {0.03 * $s}] [expr {2 * $k * $s}]] }\n    }\n"
    }
    append B "  }\n}\n"
    set fh [open [file join $out ogle__$corner.lib] w]; puts -nonewline $fh $B; close $fh
}
puts "stand-in views written to $out"
