# Liberty writer in the kit's (sky130_fd_sc_hd) conventions. Byte-deterministic:
# fixed number format, fixed order, no dates.
namespace eval lw { variable out "" ; variable ind 0 }

# fixed format; never "-0.0000000000"
proc lw::num {x} {
    set s [format %.10f $x]
    if {[regexp {^-0\.0+$} $s]} { set s [string range $s 1 end] }
    return $s
}
proc lw::line {s} { variable out; variable ind; append out [string repeat "    " $ind] $s \n }
proc lw::beg {s} { lw::line "$s \{"; incr lw::ind }
proc lw::end {} { incr lw::ind -1; lw::line "\}" }
proc lw::attr {k v} {
    if {[string is double -strict $v] || $v in {true false}} { lw::line "$k : $v;" } else { lw::line "$k : \"$v\";" }
}
proc lw::quoted {l} { return "\"[join $l {, }]\"" }

# table group: TYPE (TEMPLATE) with index strings I1 (I2) and VALUES (rows of numbers)
proc lw::table {type template i1 i2 values} {
    lw::beg "$type (\"$template\")"
    lw::line "index_1([lw::quoted $i1]);"
    if {[llength $i2]} { lw::line "index_2([lw::quoted $i2]);" }
    set rows [lmap r $values {lw::quoted [lmap v $r {lw::num $v}]}]
    if {[llength $rows] == 1} {
        lw::line "values([lindex $rows 0]);"
    } else {
        set pad [string repeat "    " [expr {$lw::ind + 1}]]
        lw::line "values([join $rows ", \\\n$pad"]);"
    }
    lw::end
}

# Header items copied from the kit file, in the kit's order.
proc lw::header {kithead corner templates} {
    set keep_attr {delay_model bus_naming_style time_unit voltage_unit leakage_power_unit
        current_unit pulling_resistance_unit default_cell_leakage_power default_fanout_load
        default_inout_pin_cap default_input_pin_cap default_max_transition default_output_pin_cap
        default_leakage_power_density in_place_swap_mode input_threshold_pct_fall
        input_threshold_pct_rise nom_process nom_temperature nom_voltage
        output_threshold_pct_fall output_threshold_pct_rise slew_derate_from_library
        slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
        slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise}
    lw::line "define(violation_delay_degrade_pct,timing,string);"
    lw::line "technology(\"cmos\");"
    foreach it [lib::body $kithead] {
        lassign $it kind name a b
        switch -- $kind {
            attr {
                if {$name in $keep_attr} {
                    if {$name in {delay_model bus_naming_style time_unit voltage_unit leakage_power_unit
                                  current_unit pulling_resistance_unit in_place_swap_mode}} {
                        lw::line "$name : \"$a\";"
                    } else { lw::line "$name : $a;" }
                }
                if {$name eq "default_operating_conditions"} { lw::line "$name : \"$corner\";" }
            }
            cattr {
                if {$name eq "capacitive_load_unit"} { lw::line "capacitive_load_unit([lindex $a 0], \"[lindex $a 1]\");" }
                if {$name eq "voltage_map" && [lindex $a 0] in {VGND VNB VPB VPWR}} {
                    lw::line "voltage_map(\"[lindex $a 0]\", [lindex $a 1]);"
                }
            }
            group {
                if {$name eq "operating_conditions" && [lindex $a 0] eq $corner
                    || $name in {lu_table_template power_lut_template} && [lindex $a 0] in $templates} {
                    lw::group $it
                }
            }
        }
    }
}

# an argument as written: numbers bare (as read, never reformatted), the rest quoted
proc lw::arg {a} { if {[string is double -strict $a]} { return $a } else { return "\"$a\"" } }

# a parsed group written back (attributes quoted as the kit writes them)
proc lw::group {g} {
    lassign $g - type args body
    lw::beg "$type ([join [lmap a $args {lw::arg $a}] {, }])"
    foreach it $body {
        lassign $it kind name a
        switch -- $kind {
            attr  { lw::attr $name $a }
            cattr { lw::line "${name}([join [lmap x $a {lw::arg $x}] {, }]);" }
            group { lw::group $it }
        }
    }
    lw::end
}
