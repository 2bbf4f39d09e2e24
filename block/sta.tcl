# Sign-off timing of the routed block with OpenSTA at every corner of corners.rules:
# hd and OGLE Liberty of the corner, the block's SDC (its spec), clocks propagated,
# SPEF of the corner from rcx.tcl. Reports go to OG_OUT/sta/.
# Env: OG_OUT, OG_TOP, OG_LIBDIR (and OG_SDC to try other constraints, OG_STA_OUT
# for another report folder).
source [file join [file dirname [info script]] setup.tcl]

# loads the design the way sign-off sees it; the spec test calls this too
proc og::sta_load {} {
    set top [og::env OG_TOP og_block]
    set out [og::env OG_OUT]
    og::read_libs
    read_verilog [file join $out $top.v]
    link_design $top
    read_sdc [og::sdc]
    set_propagated_clock [all_clocks]
    foreach c [og::corner_names] { read_spef -corner $c [file join $out $top.$c.spef] }
}

# the most loads on one net (pins and output ports), counted from the netlist: the
# spec's fanout limit means loads, whatever fanout_load a Liberty gives its pins
proc og::max_net_fanout {} {
    set worst 0; set where ""
    foreach n [get_nets *] {
        set k 0
        foreach p [get_pins -quiet -of_objects $n] { if {[get_property $p direction] eq "input"} { incr k } }
        foreach p [get_ports -quiet -of_objects $n] { if {[get_property $p direction] eq "output"} { incr k } }
        if {$k > $worst} { set worst $k; set where [get_full_name $n] }
    }
    return [list $worst $where]
}

if {[info exists ::og_sta_no_run]} return
og::sta_load
set dir [og::env OG_STA_OUT [file join [og::env OG_OUT] sta]]
file mkdir $dir
set sum [open [file join $dir summary.txt] w]
set og_spec_no_run 1
source [file join [file dirname [info script]] spec.tcl]
set tmp [file join $dir loaded.sdc]
write_sdc -no_timestamp -digits 6 $tmp
set limit missing
foreach r [og::sdc_records $tmp] { if {[lindex $r 0] eq "set_max_fanout"} { set limit [lindex $r 2] } }
lassign [og::max_net_fanout] fo fonet
puts $sum "# max_net_fanout loads net limit"
puts $sum "max_net_fanout $fo $fonet $limit"
puts $sum "# corner setup_wns_ns hold_wns_ns setup_tns_ns max_slew_viol max_fanout_viol max_cap_viol unannotated_drivers"
foreach c [og::corner_names] {
    set f [file join $dir $c.rpt]
    report_checks -scenes $c -path_delay max -group_path_count 3 -format full_clock_expanded \
        -fields {slew capacitance fanout input_pin net} -digits 3 > $f
    report_checks -scenes $c -path_delay min -group_path_count 3 -format full_clock_expanded \
        -fields {slew capacitance fanout input_pin net} -digits 3 >> $f
    report_check_types -scenes $c -max_slew -max_fanout -max_capacitance -violators >> $f
    sta::redirect_string_begin
    report_parasitic_annotation -report_unannotated
    set ann [sta::redirect_string_end]
    set fh [open $f a]; puts $fh $ann; close $fh
    set unann -1
    regexp {Found (\d+) unannotated drivers} $ann -> unann
    set setup [sta::worst_slack -max -scene $c]
    set hold  [sta::worst_slack -min -scene $c]
    puts $sum [format "%s %.3f %.3f %.3f %d %d %d %d" $c $setup $hold [sta::total_negative_slack -max -scene $c] \
                   [sta::max_slew_violation_count] [sta::max_fanout_violation_count] [sta::max_capacitance_violation_count] $unann]
}
close $sum
set fh [open [file join $dir summary.txt]]; puts [read $fh]; close $fh
