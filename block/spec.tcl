# Read-back of the block's spec from the tools: what OpenSTA (or OpenROAD) holds
# after loading, not what the files say. Constraints come from the tool's own
# write_sdc (its constraint database written out) read through stub commands,
# the clock also from get_property; the RC of each corner as the sum of the wire
# capacitance of all nets in that corner's parasitics (report_net), which the
# tests match against fresh extractions with each rules deck.
# Lines: "key value ..."; tests/spec_block.py writes the expected ones from the specification.
#
# As a script (sta -no_init -exit block/spec.tcl), env OG_SPEC_OUT = output file:
#   default           load as sign-off does (sta.tcl og::sta_load) and read back all
#   OG_SPEC_SPEF=f    only: wire capacitance sum of SPEF f (a reference extraction)

namespace eval og {}

# -- write_sdc output read through stubs ---------------------------------------
proc og::sdc_records {file} {
    set i [interp create -safe]
    foreach c {get_ports get_clocks get_pins get_nets get_cells} { $i alias $c og::sdc_objs }
    $i alias current_design og::sdc_objs
    foreach c {create_clock set_clock_transition set_clock_uncertainty set_propagated_clock
               set_input_delay set_output_delay set_load set_input_transition set_timing_derate
               set_max_transition set_max_fanout set_driving_cell set_max_capacitance
               set_clock_latency set_false_path set_multicycle_path set_units set_max_delay set_min_delay} {
        $i alias $c og::sdc_record $c
    }
    set ::og::recs {}
    set fh [open $file]; set t [read $fh]; close $fh
    $i eval $t
    interp delete $i
    return $::og::recs
}
proc og::sdc_objs {args} { return [lindex $args end] }
# record: command, flags (dict flag -> value or 1), value, objects
proc og::sdc_record {cmd args} {
    set flags {}; set pos {}
    set valued {-name -period -waveform -clock -reference_pin -source}
    for {set k 0} {$k < [llength $args]} {incr k} {
        set a [lindex $args $k]
        if {[string match -* $a] && ![string is double -strict $a]} {
            if {$a in $valued} { dict set flags $a [lindex $args [incr k]] } else { dict set flags $a 1 }
        } else { lappend pos $a }
    }
    lappend ::og::recs [list $cmd $flags [lindex $pos 0] [lrange $pos 1 end]]
}

# one number for a set of records, or a word saying what is wrong
proc og::one_value {vals} {
    set u [lsort -unique -real $vals]
    if {[llength $u] == 0} { return missing }
    if {[llength $u] > 1} { return "mixed([join $u ,])" }
    return [lindex $u 0]
}

# value per object of records of cmd that cover rise+fall and min+max (the
# per-edge forms are combined); objects with no full cover get "missing"
proc og::per_object {recs cmd objects} {
    set vals {}
    foreach o $objects {
        set cover {}; set v {}
        foreach r $recs {
            lassign $r c flags value objs
            if {$c ne $cmd || $o ni $objs} continue
            set rf [expr {[dict exists $flags -rise] ? {rise} : [dict exists $flags -fall] ? {fall} : {rise fall}}]
            set mm [expr {[dict exists $flags -min] ? {min} : [dict exists $flags -max] ? {max} : {min max}}]
            foreach a $rf { foreach b $mm { lappend cover $a$b } }
            lappend v $value
        }
        if {[llength [lsort -unique $cover]] < 4} { lappend vals missing:$o } else { lappend vals {*}$v }
    }
    set bad [lsearch -all -inline $vals missing:*]
    if {$bad ne ""} { return "missing([join [string map {missing: {}} [lrange $bad 0 3]] ,])" }
    return [og::one_value $vals]
}

proc og::spec_readback {{with_rc 1}} {
    set tmp [file join [pwd] spec_readback.[pid].sdc]
    write_sdc -no_timestamp -digits 6 $tmp
    set recs [og::sdc_records $tmp]
    file delete $tmp
    set out {}

    set clocks [all_clocks]
    set names {}
    foreach c $clocks { lappend names [get_name $c] }
    lappend out "clocks [lsort $names]"
    set clkports {}
    foreach c $clocks {
        set n [get_name $c]
        set src {}
        foreach p [get_property $c sources] { lappend src [get_full_name $p] }
        lappend clkports {*}$src
        lappend out "clock_port $n [lsort $src]"
        lappend out "clock_period $n [get_property $c period]"
        foreach su {setup hold} {
            set v {}
            foreach r $recs {
                lassign $r cmd flags value objs
                if {$cmd ne "set_clock_uncertainty" || $n ni $objs} continue
                if {[dict exists $flags -[expr {$su eq "setup" ? "hold" : "setup"}]]} continue
                lappend v $value
            }
            lappend out "clock_uncertainty_$su $n [og::one_value $v]"
        }
        lappend out "clock_transition $n [og::per_object $recs set_clock_transition [list $n]]"
    }

    set ins {}; set outs {}; set all_in {}
    foreach p [get_ports *] {
        set name [get_full_name $p]
        set dir [get_property $p direction]
        if {$dir in {input inout}} {
            lappend all_in $name
            if {$name ni $clkports} { lappend ins $name }
        }
        if {$dir in {output inout}} { lappend outs $name }
    }
    lappend out "data_inputs [llength $ins]"
    lappend out "outputs [llength $outs]"
    lappend out "input_delay [og::per_object $recs set_input_delay $ins]"
    lappend out "output_delay [og::per_object $recs set_output_delay $outs]"
    lappend out "input_transition [og::per_object $recs set_input_transition $all_in]"
    lappend out "output_load [og::per_object $recs set_load $outs]"

    foreach el {early late} {
        set v {}
        foreach r $recs {
            lassign $r cmd flags value objs
            if {$cmd eq "set_timing_derate" && [dict exists $flags -$el]} { lappend v $value }
        }
        lappend out "derate_$el [og::one_value $v]"
    }
    foreach {key cmd} {max_transition set_max_transition max_fanout set_max_fanout} {
        set v {}
        foreach r $recs {
            lassign $r c flags value objs
            if {$c eq $cmd && [llength $flags] == 0} { lappend v $value }
        }
        lappend out "$key [og::one_value $v]"
    }
    set other {}
    foreach r $recs {
        if {[lindex $r 0] in {set_propagated_clock create_clock}} continue
        if {[lindex $r 0] ni {set_clock_transition set_clock_uncertainty set_input_delay set_output_delay
                              set_load set_input_transition set_timing_derate set_max_transition set_max_fanout}} {
            lappend other [lindex $r 0]
        }
    }
    lappend out "other_constraints [expr {$other eq {} ? {none} : [lsort -unique $other]}]"

    set scenes [get_scenes]
    lappend out "corners $scenes"
    if {$with_rc} {
        foreach s $scenes { lappend out "wire_cap_pf $s [og::wire_cap_sum $s]" }
    }
    return $out
}

# sum of "Wire capacitance" over all nets in one scene (pF)
proc og::wire_cap_sum {scene} {
    set sum 0.0
    foreach n [get_nets *] {
        sta::redirect_string_begin
        report_net -scene $scene -digits 7 [get_full_name $n]
        set t [sta::redirect_string_end]
        if {[regexp {Wire capacitance:\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)} $t -> c]} { set sum [expr {$sum + $c}] }
    }
    return [format %.6f $sum]
}

if {[info exists ::env(OG_SPEC_OUT)] && ![info exists ::og_spec_no_run]} {
    set ::og_sta_no_run 1
    source [file join [file dirname [info script]] sta.tcl]
    if {[info exists ::env(OG_SPEC_SPEF)]} {
        # reference: one corner, any Liberty (wire capacitance does not depend on it)
        set c [lindex [og::corner_names] 0]
        define_corners ref
        read_liberty -corner ref [og::hd_lib $c]
        read_liberty -corner ref [og::ogle_lib $c]
        read_verilog [file join [og::env OG_OUT] [og::env OG_TOP og_block].v]
        link_design [og::env OG_TOP og_block]
        read_spef -corner ref $::env(OG_SPEC_SPEF)
        set lines [list "wire_cap_pf ref [og::wire_cap_sum ref]"]
    } else {
        og::sta_load
        set lines [og::spec_readback 1]
    }
    set fh [open $::env(OG_SPEC_OUT) w]; puts $fh [join $lines \n]; close $fh
    puts [join $lines \n]
}
