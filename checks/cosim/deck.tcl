# ngspice side of the og_sdfso_4 co-simulation: writes DIR/deck.spice and DIR/.spiceinit.
# Inputs are ramps centred on the event times of events.txt (so their 50 % points are the
# Verilog model's change times), with the spec_slew transition; Q and SO carry the
# spec_load_* loads. The cell is instantiated in the port order of IFACE (the undamaged
# netlist), so a damaged copy with swapped ports is wired as the real cell would be.
# Usage: tclsh checks/cosim/deck.tcl NETLIST IFACE CORNER EVENTS DIR
source [file join [file dirname [info script]] .. .. common rules.tcl]
og::read_rules [file join [file dirname [info script]] cosim.rules]
set kit [og::kit]
lassign $argv netlist iface corner events dir
set c [og::corner $corner]
set vdd [dict get $c vdd]

# ports of the subckt og_sdfso_4 in NETLIST (continuation lines joined)
proc ports {file} {
    set f [open $file]; set text [read $f]; close $f
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq "og_sdfso_4"} {
            set p {}
            foreach w [lrange $line 2 end] { if {[string first = $w] < 0} { lappend p $w } }
            return $p
        }
    }
    error "$file has no .subckt og_sdfso_4"
}
set order [ports $iface]
if {[llength [ports $netlist]] != [llength $order]} { error "$netlist and $iface differ in port count" }
set net {CLK clk D d SE se SI si VGND 0 VNB 0 VPB vdd VPWR vdd Q q SO so VSUBS 0}
set conn {}
foreach p $order {
    set k [string toupper $p]
    if {![dict exists $net $k]} { error "unknown port $p of og_sdfso_4" }
    lappend conn [dict get $net $k]
}

# PWL of each input from the events
set ramp [expr {[og::r spec_slew] * 1000.0 / (([og::r spec_slew_hi_pct] - [og::r spec_slew_lo_pct]) / 100.0)}]
set pwl [dict create CLK {0 0} D {0 0} SI {0 0} SE {0 0}]
set level [dict create CLK 0 D 0 SI 0 SE 0]
set f [open $events]
while {[gets $f line] >= 0} {
    if {[string index $line 0] eq "#" || [llength $line] != 3} continue
    lassign $line t sig v
    if {$sig eq "end"} { set tend $t; continue }
    if {![dict exists $pwl $sig]} continue
    set old [expr {[dict get $level $sig] * $vdd}]
    dict lappend pwl $sig [format %.1f [expr {$t - $ramp / 2}]] $old [format %.1f [expr {$t + $ramp / 2}]] [expr {$v * $vdd}]
    dict set level $sig $v
}
close $f

file mkdir $dir
set f [open [file join $dir .spiceinit] w]
puts $f "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
close $f
set f [open [file join $dir deck.spice] w]
puts $f "* og_sdfso_4 co-simulation, corner $corner, netlist [file tail $netlist]"
puts $f ".lib \"[file join $kit libs.tech combined sky130.lib.spice]\" [dict get $c section]"
puts $f ".include \"[file normalize $netlist]\""
puts $f ".temp [dict get $c temp]"
puts $f ".options reltol=1e-4 trtol=1"
puts $f "Vvdd vdd 0 $vdd"
foreach sig {CLK D SI SE} {
    set pts {}
    foreach {t v} [dict get $pwl $sig] { lappend pts "${t}p $v" }
    puts $f "V[string tolower $sig] [string tolower $sig] 0 PWL("
    foreach {a b c d} $pts { puts $f "+ $a $b $c $d" }
    puts $f "+ )"
}
puts $f "Xdut $conn og_sdfso_4"
puts $f "Cq q 0 [og::r spec_load_Q]p"
puts $f "Cso so 0 [og::r spec_load_SO]p"
puts $f ".control"
puts $f "set wr_singlescale"
puts $f "set wr_vecnames"
puts $f "tran [og::r cosim_tstep]n [expr {$tend / 1000.0}]n"
puts $f "wrdata wave.txt v(clk) v(q) v(so)"
puts $f "quit"
puts $f ".endc"
puts $f ".end"
close $f
