# The block's sign-off report from one run folder of signoff.mk (`make signoff_report` writes
# it to that folder as report.md; it holds wall times and tool versions of one run, so it is a
# build product, not committed).
# usage: tclsh report.tcl SO_DIR > report.md
lassign $argv dir
proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return [string trimright $t] }
proc secs {step} {
    global dir
    if {[file exists $dir/time/$step]} { return [slurp $dir/time/$step] }
    return "?"
}

set drc [slurp $dir/block.drc.txt]
set lvs [slurp $dir/block.lvs.txt]
set ar  [slurp $dir/block.ar.txt]
set merge [lindex [split [slurp $dir/merge.log] \n] end]
set rpt [slurp $dir/block.lvs.rpt]
set counts [regexp -all -inline {Number of devices: (\d+)\s*\|Number of devices: (\d+)\s*\nNumber of nets: (\d+)\s*\|Number of nets: (\d+)} $rpt]
lassign [lrange $counts end-4 end] - d1 d2 n1 n2
regexp {top (\S+)} $merge -> top
set sha [lindex [exec sha256sum $dir/block.def] 0]
set inputs [slurp $dir/inputs.env]
regexp {SO_THREADS='(\d+)'} $inputs -> threads
regexp {SO_LEFS='([^']*)'} $inputs -> lefs
regexp {SO_GDSLIBS='([^']*)'} $inputs -> gdslibs
regexp {SO_LIBS='([^']*)'} $inputs -> spicelibs

puts "# Block sign-off report ($top)"
puts ""
puts "Written by `make signoff_report` (block/signoff.mk) from one run: DEF sha256 [string range $sha 0 15],"
puts "kit $::env(PDK), [exec klayout -v], Magic [lindex [split [exec magic --version] \n] 0], DRC threads $threads."
set root [file normalize [file join [file dirname [info script]] .. ..]]/
set build [file dirname [file dirname [file normalize $dir]]]/
puts [string map [list $build {$(BUILD)/} $root ""] \
    "OGLE views: LEF [lindex $lefs end], GDS [lrange $gdslibs 1 end], schematic [lrange $spicelibs 1 end]."]
puts "Gates (tests/1_physical/40, 42): DRC items = 0, LVS unique match. AR_met2 is reported only."
puts ""
puts "| step | result | wall time (s) |"
puts "| --- | --- | --- |"
puts "| merged GDS (merge_gds.py) | [regsub {^merge_gds: \S+ } $merge {}] | [secs merge] |"
puts "| DRC, kit deck sky130A_mr.drc, feol beol offgrid | [join [split $drc \n] {; }] | [secs drc] |"
puts "| Magic extraction of the merged GDS | [expr {[file size $dir/block.lvs.spice]}] bytes of SPICE | [secs extract] |"
puts "| netgen LVS against the routed Verilog | $lvs; top: devices $d1/$d2, nets $n1/$n2 (layout/reference) | [secs lvs] |"
puts "| AR_met2_A / AR_met2_B (ar_met2.py) | see below | [secs ar_met2] |"
# the tests' own times, when tests/run left them beside this build
foreach sec [lsort [glob -nocomplain $build/tests/1_physical/4\[0-4\]_*.sec]] {
    set name [file rootname [file tail $sec]]
    set rc [expr {[file exists [file rootname $sec].rc] ? [slurp [file rootname $sec].rc] : "?"}]
    puts "| test $name | [expr {$rc eq "0" ? "pass" : "FAIL"}] | [slurp $sec] |"
}
puts ""
puts "## Met2 net area ratios (not a pass mark)"
puts ""
puts "Definitions: SKY130 Process Design Rules, Layers Reference, Table C3, rows AR_met2_A, AR_met2_B,"
puts "met2GroundOrFloat, met2GroundOrFloatVia (copy: tests/fixtures/sky130_design_rules_table_c3.txt);"
puts "ratio = AREA(via2) / (2*AREA(met2) + PERIMETER(met2)*0.35)."
puts "How the table is read (connectivity at via2 etch, per-polygon classes, sums per routed net) is"
puts "written at the top of block/signoff/ar_met2.py. \"Past\" a threshold means inside the derived"
puts "layer: AR_met2_A >= 0.05, AR_met2_B <= 0.032; the worst value is the extreme on that side."
puts ""
puts "```"
puts $ar
puts "```"
