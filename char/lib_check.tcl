# Structure of an OGLE Liberty against the kit's conventions and char/cells.rules.
#   tclsh char/lib_check.tcl CORNER FILE [-width UM] [-cells LIST]
# (-width, -cells: for test cases, a width other than the layout's and a subset of cells)
# Checks units, thresholds and operating conditions (equal to the kit's hd Liberty of the
# corner), templates, and for every cell of cells.rules: area, ff, pg_pins, pins with
# their power pins, the test_cell (SO test_scan_out, SI, SE; Q untagged), table shapes,
# index values equal to the kit's (delay, power, constraint, pulse width), delays and
# transitions rising with load, leakage states and their mean. Prints each miss; exit 1
# if there is one.
set here [file dirname [file normalize [info script]]]
source [file join $here .. common rules.tcl]
source [file join $here liberty.tcl]
source [file join $here cells.tcl]
source [file join $here cell_width.tcl]

set misses {}
proc miss {s} { lappend ::misses $s }
proc same {what a b} { if {$a ne $b} { miss "$what is '$a', the kit's '$b'" } }
proc eqnum {what a b} {
    if {![string is double -strict $a] || ![string is double -strict $b] || abs($a - $b) > 1e-9 * max(1.0, abs($b))} {
        miss "$what is '$a', want '$b'"
    }
}
proc idx {g k} { lib::numlist [lindex [lib::cattr $g $k {{}}] 0] }
proc first {l} { lindex $l 0 }

# an error inside the check is not a verdict: exit 2
proc bgerror_exit {body} { if {[catch {uplevel #0 $body} err]} { puts "ERROR $err"; exit 2 } }
bgerror_exit {
lassign $argv cname file
set opt [dict create -width "" -cells ""]
foreach {k v} [lrange $argv 2 end] {
    if {![dict exists $opt $k]} { puts stderr "unknown option $k"; exit 2 }
    dict set opt $k $v
}
set kit [og::kit]
set corner [og::corner $cname]
cells::read [file join $here cells.rules]
set kc {}
foreach c [cells::names] {
    lappend kc [cells::get $c kit_cell]
    foreach o [cells::outputs $c] { lappend kc [cells::pinopt $c $o kit_load] }
}
set klib [lib::read [file join $kit libs.ref [og::r hd_lib] lib [dict get $corner hd_liberty]] [lsort -unique $kc]]
set lib [lib::read $file]

# --- library ------------------------------------------------------------------------
same "library name" [lindex $lib 2] "[og::r library]__$cname"
foreach a {time_unit voltage_unit leakage_power_unit current_unit pulling_resistance_unit
           input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
           output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
           slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library
           nom_voltage nom_temperature nom_process delay_model} {
    same $a [lib::attr $lib $a <none>] [lib::attr $klib $a]
}
same capacitive_load_unit [lib::cattr $lib capacitive_load_unit <none>] [lib::cattr $klib capacitive_load_unit]
same default_operating_conditions [lib::attr $lib default_operating_conditions <none>] $cname
if {[catch {lib::group $lib operating_conditions $cname} oc]} { miss "no operating_conditions $cname" } else {
    set koc [lib::group $klib operating_conditions $cname]
    foreach a {voltage temperature process} { same "operating_conditions $a" [lib::attr $oc $a <none>] [lib::attr $koc $a] }
    eqnum "operating voltage" [lib::attr $oc voltage 0] [dict get $corner vdd]
    eqnum "operating temperature" [lib::attr $oc temperature 0] [dict get $corner temp]
}
foreach pg {VGND VNB VPB VPWR} {
    set v [lsearch -inline -index 1 [lmap it [lib::body $lib] {expr {[lindex $it 0] eq "cattr" && [lindex $it 1] eq "voltage_map" ? [list x [lindex $it 2 0] [lindex $it 2 1]] : [list x - -]}}] $pg]
    if {$v eq ""} { miss "no voltage_map $pg" } else {
        eqnum "voltage_map $pg" [lindex $v 2] [expr {$pg in {VPWR VPB} ? [dict get $corner vdd] : 0}]
    }
}
# templates: every one a table names is defined as the kit defines it
set used {}
foreach g {lu_table_template power_lut_template} {
    foreach t [lib::groups $lib $g] {
        if {[catch {lib::group $klib $g [first [lib::args $t]]} kt]} { miss "$g [first [lib::args $t]] is not the kit's"; continue }
        if {[lib::body $t] ne [lib::body $kt]} { miss "$g [first [lib::args $t]] differs from the kit's" }
        lappend used [first [lib::args $t]]
    }
}

# --- tables -------------------------------------------------------------------------------
# TABLE (group) must use template TMPL with the kit table KT's index strings and numbers
proc table {what g kt} {
    set tm [first [lib::args $g]]
    if {$tm ni $::used} { miss "$what: template $tm not defined" }
    same "$what template" $tm [first [lib::args $kt]]
    foreach k {index_1 index_2} { same "$what $k" [idx $g $k] [idx $kt $k] }
    set v [lib::table $g]
    set n1 [llength [dict get $v index_1]]; set n2 [llength [dict get $v index_2]]
    set rows [dict get $v values]
    if {$n2 == 0} { set want [list 1 $n1] } else { set want [list $n1 $n2] }
    if {[llength $rows] != [lindex $want 0] || [lsort -unique [lmap r $rows {llength $r}]] ne [lindex $want 1]} {
        miss "$what: values are not [join $want x]"
    }
    foreach r $rows { foreach x $r { if {![string is double -strict $x]} { miss "$what: value '$x'" } } }
    return $rows
}
proc rising {what rows} {
    foreach r $rows {
        foreach a [lrange $r 0 end-1] b [lrange $r 1 end] {
            if {$b < $a} { miss "$what falls with load ($a then $b)"; return }
        }
    }
}
proc timing_of {cell pin rel type} {
    if {[catch {lib::timing $cell $pin $rel $type} t]} { miss "$pin: no $type timing from $rel"; return "" }
    return $t
}

# --- cells ------------------------------------------------------------------------------
set checked [expr {[dict get $opt -cells] ne "" ? [dict get $opt -cells] : [cells::names]}]
foreach c $checked {
    if {[catch {lib::group $lib cell $c} cell]} { miss "no cell $c"; continue }
    set kcell [lib::group $klib cell [cells::get $c kit_cell]]
    set clk [cells::get $c clock]
    set ins [concat $clk [cells::inputs $c]]
    set outs [cells::outputs $c]
    set prim [first $outs]
    # area: the width of the layout (or the template's budget) times the cell height
    set w [expr {[dict get $opt -width] ne "" ? [dict get $opt -width] : [cell_width $c]}]
    eqnum "$c area" [lib::attr $cell area 0] [expr {$w * [og::r cell_height]}]
    same "$c cell_footprint" [lib::attr $cell cell_footprint <none>] [cells::get $c footprint]
    same "$c dont_touch" [lib::attr $cell dont_touch <none>] false
    if {[catch {lib::group $cell ff} ff]} { miss "$c: no ff" } else {
        same "$c ff" [lib::args $ff] {IQ IQ_N}
        same "$c clocked_on" [lib::attr $ff clocked_on <none>] $clk
        same "$c next_state" [lib::attr $ff next_state <none>] [cells::get $c next_state]
    }
    foreach kpg [lib::groups $kcell pg_pin] {
        set n [first [lib::args $kpg]]
        if {[catch {lib::group $cell pg_pin $n} pg]} { miss "$c: no pg_pin $n"; continue }
        foreach a {pg_type voltage_name related_bias_pin physical_connection} {
            same "$c pg_pin $n $a" [lib::attr $pg $a <none>] [lib::attr $kpg $a <none>]
        }
    }
    set pins [lmap p [lib::groups $cell pin] {first [lib::args $p]}]
    same "$c pins" [lsort $pins] [lsort [concat $ins $outs]]
    foreach p $pins {
        set g [lib::group $cell pin $p]
        same "$c $p related_power_pin" [lib::attr $g related_power_pin <none>] VPWR
        same "$c $p related_ground_pin" [lib::attr $g related_ground_pin <none>] VGND
        same "$c $p direction" [lib::attr $g direction <none>] [expr {$p in $outs ? "output" : "input"}]
        if {$p in $ins} {
            same "$c $p clock" [lib::attr $g clock <none>] [expr {$p eq $clk ? "true" : "false"}]
            set cr [lib::attr $g rise_capacitance 0]; set cf [lib::attr $g fall_capacitance 0]
            eqnum "$c $p capacitance" [lib::attr $g capacitance 0] [format %.10f [expr {0.5 * ($cr + $cf)}]]
            if {$cr <= 0 || $cf <= 0} { miss "$c $p: capacitance not positive" }
        } else {
            same "$c $p function" [lib::attr $g function <none>] [cells::pinopt $c $p function]
            if {[lib::attr $g signal_type ""] ne ""} { miss "$c $p: signal_type outside the test_cell" }
        }
    }
    # clock to output: kit indices (slew from the kit cell, load from each output's kit_load)
    set kq [lib::timing $kcell Q CLK rising_edge]
    foreach o $outs {
        set kl [lib::group $klib cell [cells::pinopt $c $o kit_load]]
        set klq [lib::timing $kl Q CLK rising_edge]
        set t [timing_of $cell $o $clk rising_edge]
        if {$t eq ""} continue
        same "$c $o timing_sense" [lib::attr $t timing_sense <none>] non_unate
        foreach tb {cell_rise cell_fall rise_transition fall_transition} {
            if {[catch {lib::group $t $tb} g]} { miss "$c $o: no $tb"; continue }
            set rows [table "$c $o $tb" $g [lib::group $klq $tb]]
            same "$c $o $tb index_1" [idx $g index_1] [idx [lib::group $kq $tb] index_1]
            rising "$c $o $tb" $rows
        }
        if {[catch {lib::power $cell $o $clk} pw]} { miss "$c $o: no internal_power" } else {
            foreach tb {rise_power fall_power} {
                if {[catch {lib::group $pw $tb} g]} { miss "$c $o: no $tb"; continue }
                table "$c $o $tb" $g [lib::group [lib::power $kl Q CLK] $tb]
            }
        }
    }
    if {[catch {lib::power $cell $clk} pw]} { miss "$c $clk: no internal_power" } else {
        foreach tb {rise_power fall_power} { table "$c $clk $tb" [lib::group $pw $tb] [lib::group [lib::power $kcell CLK] $tb] }
    }
    # constraints of every data input, pulse widths of the clock
    foreach p [cells::inputs $c] {
        set kp [cells::pinopt $c $p kit_pin]; if {$kp eq ""} { set kp $p }
        foreach type {setup_rising hold_rising} {
            set t [timing_of $cell $p $clk $type]
            if {$t eq ""} continue
            same "$c $p $type degrade" [lib::attr $t violation_delay_degrade_pct <none>] [format %.10f [lib::attr [lib::timing $kcell $kp CLK $type] violation_delay_degrade_pct]]
            foreach tb {rise_constraint fall_constraint} {
                if {[catch {lib::group $t $tb} g]} { miss "$c $p $type: no $tb"; continue }
                table "$c $p $type $tb" $g [lib::group [lib::timing $kcell $kp CLK $type] $tb]
            }
        }
    }
    set t [timing_of $cell $clk $clk min_pulse_width]
    if {$t ne ""} {
        same "$c min_pulse_width related_output_pin" [lib::attr $t related_output_pin <none>] $prim
        foreach tb {rise_constraint fall_constraint} {
            table "$c $clk min_pulse_width $tb" [lib::group $t $tb] [lib::group [lib::timing $kcell CLK CLK min_pulse_width] $tb]
        }
    }
    # leakage: every input and stored state once, and their mean
    set whens {}; set sum 0.0
    foreach l [lib::groups $cell leakage_power] {
        lappend whens [lib::attr $l when ""]
        set sum [expr {$sum + [lib::attr $l value 0]}]
        if {[lib::attr $l value 0] <= 0} { miss "$c leakage [lib::attr $l when {}] not positive" }
    }
    set n [expr {1 << ([llength $ins] + 1)}]
    if {[llength [lsort -unique $whens]] != $n} { miss "$c: [llength [lsort -unique $whens]] leakage states, want $n" }
    if {[llength $whens]} {
        set mean [expr {$sum / [llength $whens]}]
        if {abs([lib::attr $cell cell_leakage_power 0] - $mean) > 1e-6 * $mean + 1e-10} { miss "$c cell_leakage_power is not the mean of the states" }
    }
    # the scan view: OpenROAD DFT stitches the pin tagged test_scan_out (SO), never Q
    if {[catch {lib::group $cell test_cell} tc]} { miss "$c: no test_cell" } else {
        if {[catch {lib::group $tc ff} tff]} { miss "$c test_cell: no ff" } else {
            same "$c test_cell next_state" [lib::attr $tff next_state <none>] [cells::get $c test_next_state]
            same "$c test_cell clocked_on" [lib::attr $tff clocked_on <none>] $clk
        }
        foreach p [concat $ins $outs] {
            if {[catch {lib::group $tc pin $p} tp]} { miss "$c test_cell: no pin $p"; continue }
            same "$c test_cell $p signal_type" [lib::attr $tp signal_type ""] [cells::pinopt $c $p signal_type]
        }
        set so [lmap p [lib::groups $tc pin] {expr {[lib::attr $p signal_type ""] eq "test_scan_out" ? [first [lib::args $p]] : [continue]}}]
        if {[llength $so] != 1} { miss "$c test_cell: [llength $so] test_scan_out pins ($so), want one" }
    }
}
}
foreach m $misses { puts "MISS $m" }
puts "[file tail $file]: structure against [dict get $corner hd_liberty] and cells.rules, [llength $misses] misses"
exit [expr {[llength $misses] ? 1 : 0}]
