# Place and route of the test block with OpenROAD: floorplan with the OGLE double
# rows, taps, power grid, placement, CTS, routing; writes the views the sign-off
# engineer reads and a figures file (OG_OUT/OG_TOP.metrics, "name value" lines).
# Run: openroad -no_init -exit -log LOG block/flow.tcl (environment: see setup.tcl)
#   OG_UNTIL  floorplan | place | route (default): stop after that step, saving OG_TOP.odb
#   OG_THREADS  thread count (default 2; fixed, so runs repeat exactly)
set here [file dirname [info script]]
source [file join $here setup.tcl]
source [file join $here pdn.tcl]
source [file join $here rails.tcl]
source [file join $here gates.tcl]

set top   [og::env OG_TOP og_block]
set out   [file normalize [og::env OG_OUT]]
set until [og::env OG_UNTIL route]
file mkdir $out
set t0 [clock milliseconds]
set metrics {}
proc metric {name value} { lappend ::metrics $name $value; puts "metric $name $value" }
proc save_metrics {} {
    set fh [open [file join $::out $::top.metrics] w]
    foreach {k v} $::metrics { puts $fh "$k $v" }
    close $fh
}
proc step {name} { puts "== step $name ([expr {([clock milliseconds] - $::t0) / 1000.0}] s)" }

set_thread_count [og::env OG_THREADS 2]
og::read_lefs
og::read_libs
read_verilog [og::env OG_NETLIST]
link_design $top
read_sdc [og::sdc]
# what this run holds of the spec, read back from OpenROAD (checked by the spec test)
set og_spec_no_run 1
source [file join $here spec.tcl]
set fh [open [file join $out $top.spec_flow.txt] w]
puts $fh [join [og::spec_readback 0] \n]
close $fh
# layer RC for the estimates during placement and CTS: the ORFS platform's, where it lies
source [file join $::env(FLOW_HOME) platforms sky130hd setRC.tcl]

# the kit's list of cells to keep out of designs (DRC-excluded, low-power, probes)
set fh [open [file join $og::kit libs.tech openlane $og::hd drc_exclude.cells]]
set_dont_use [lsearch -all -inline -not [split [read $fh] \n] {}]
close $fh
# and clock delay cells as data buffers (the resizer picks them for fanout repair)
set_dont_use [get_lib_cells */${og::hd}__clkdlybuf4s*]

# ---------------------------------------------------------------- floorplan
step floorplan
initialize_floorplan -utilization [og::env OG_UTIL 70] -aspect_ratio 1 \
    -core_space [og::r cell_height] -site [og::r hd_site] -additional_sites [og::r site]
set fh [open [file join $og::kit [og::r tracks_file]]]
while {[gets $fh l] >= 0} {
    if {[llength $l] == 4} { set trk([lindex $l 0],[lindex $l 1]) [lrange $l 2 3] }
}
close $fh
foreach layer {li1 met1 met2 met3 met4 met5} {
    lassign $trk($layer,X) xo xp
    lassign $trk($layer,Y) yo yp
    make_tracks $layer -x_offset $xo -x_pitch $xp -y_offset $yo -y_pitch $yp
}
# taps every 14 um in a checkerboard: the kit's latch-up distance (15 um) less margin
tapcell -distance 14 -tapcell_master [og::r tap_cell]
set block [ord::get_db_block]
metric double_rows_restored [og::pdn]
set core [$block getCoreArea]
metric core_um2 [format %.1f [expr {[$core dx] * [$core dy] / 1e6}]]
metric die_um [format "%.3fx%.3f" [expr {[[$block getDieArea] dx] / 1000.0}] [expr {[[$block getDieArea] dy] / 1000.0}]]
if {$until eq "floorplan"} { write_db [file join $out $top.odb]; save_metrics; exit 0 }

# ---------------------------------------------------------------- placement
step place
set density [expr {[og::env OG_UTIL 70] / 100.0 + 0.1}]
global_placement -skip_io -density $density
place_pins -hor_layers met3 -ver_layers met2
global_placement -density $density
estimate_parasitics -placement
# the resizer sees placement estimates; on the routed block's extraction a net it had left
# just inside the kit's limits came out 4 % over max_transition and 12 % over
# max_capacitance, so it repairs with a 20 % margin on both
repair_design -slew_margin 20 -cap_margin 20
detailed_placement
step cts
clock_tree_synthesis -root_buf ${og::hd}__clkbuf_8 -buf_list [list ${og::hd}__clkbuf_4 ${og::hd}__clkbuf_8] \
    -sink_clustering_enable -dont_use_dummy_load
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_clock_nets
detailed_placement
estimate_parasitics -placement
repair_timing -setup -hold -max_passes 20
detailed_placement
# power pins of the cells added since the power grid (buffers, clock tree)
global_connect
metric placement_fail_before_fill [dict get [og::gate_placement] fail]
if {$until eq "place"} { write_db [file join $out $top.odb]; save_metrics; exit 0 }

# ---------------------------------------------------------------- routing
set fillers [list ${og::hd}__fill_8 ${og::hd}__fill_4 ${og::hd}__fill_2 ${og::hd}__fill_1]
filler_placement $fillers
global_connect
step groute
set_routing_layers -signal met1-met5 -clock met1-met5
# fixed seeds for the routers, limits by count
set seed 42
grt::set_seed $seed
global_route -congestion_iterations 50 -verbose
step droute
set drc_rpt [file join $out $top.drc.rpt]
file delete $drc_rpt
set pa [og::gate_pin_access [list detailed_route -output_drc $drc_rpt -droute_end_iter 64 \
                                 -or_seed $seed -verbose 1]]
og::report_gate pin_access $pa
metric stdCellPinNoAp [dict get $pa stdCellPinNoAp]
metric drt0073 [dict get $pa drt0073]
if {[dict get $pa error]} {
    # no routed views without pin access
    save_metrics
    exit 1
}
# the report is checked against the router's own last count (flow.log)
metric drt_violations [og::drc_markers $drc_rpt [dict get $pa violations]]

step checks
set g [og::gate_placement]
og::report_gate placement $g
metric placement_fail [dict get $g fail]
set g [og::gate_rails]
og::report_gate rails $g
metric rail_pins [dict get $g pins]
metric rail_bad [dict get $g bad]

set n 0; set og 0; set area 0.0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    incr n
    if {[$m getName] eq "og_sdfso_4"} { incr og }
    if {![string match ${og::hd}__fill_* [$m getName]] && ![string match ${og::hd}__tap* [$m getName]]} {
        set area [expr {$area + [$m getWidth] * [$m getHeight] / 1e6}]
    }
}
metric instances $n
metric og_sdfso_4 $og
metric cell_area_um2 [format %.1f $area]
metric utilisation_pct [format %.1f [expr {100.0 * $area / ([$core dx] * [$core dy] / 1e6)}]]
# signal pins left unconnected (DRT checks only connected pins)
set open 0
foreach inst [$block getInsts] {
    foreach it [$inst getITerms] {
        if {[[$it getMTerm] getSigType] in {POWER GROUND}} continue
        if {[$it getNet] eq "NULL"} { incr open; puts "unconnected: [$inst getName]/[[$it getMTerm] getName]" }
    }
}
metric unconnected_pins $open

write_db  [file join $out $top.odb]
write_def [file join $out $top.def]
# the netlists are written by netlists.tcl from the saved database: written here,
# the logic netlist would list the power pins made by pdngen as ports
metric runtime_s [expr {([clock milliseconds] - $t0) / 1000.0}]
save_metrics
