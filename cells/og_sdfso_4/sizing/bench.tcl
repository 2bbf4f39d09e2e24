# Sizing bench of og_sdfso_4: a schematic of ours against the kit's sky130_fd_sc_hd__sdfxtp_4,
# both simulated by one bench (same models, corners, parasitics, stimuli and criteria).
#
#   tclsh cells/og_sdfso_4/sizing/bench.tcl [NETLIST] [-run DIR] [-jobs N]
#
# NETLIST: a schematic holding `.subckt og_sdfso_4 CLK D SE SI VGND VNB VPB VPWR Q SO`
# (default: candidate.spice beside this script). DIR: scratch folder for the decks and
# logs (default build/sizing/run-<time>-<pid>, git-ignored). N: ngspice sessions at once
# (1 to 3; one per cell and corner, one thread each). Prints one table row per figure and
# corner (ours, kit, ours/kit) and exits 1 when a simulation fails or a figure is missing.
#
# Why a bench of its own: the characteriser runs on a layout's extraction; a size change
# has no layout yet. The kit's schematic and ours both lack AD/AS/PD/PS and wiring, which
# leaves delays about 30 % fast (Tool facts measured on these machines); the same
# estimate is added to both here.
#
# Models and corners: libs.tech/combined/sky130.lib.spice, every corner of corners.rules
# (section, supply, temperature), through the characteriser's deck (char/measure.tcl);
# thresholds, load indices and time steps from the kit's hd Liberty of the corner, as
# the characteriser takes them.
#
# Kit netlist: read from $PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/spice at run time and
# written, renamed, into the run folder only. Ports SCD -> SI and SCE -> SE; its internal
# nets take our names (they are the same circuit: inverted mux into a clocked
# transmission-gate master and slave, clocked feedback, inverter S2 into four Q fingers):
#   a_27_47# ckb    a_193_47# ck    a_299_47# seb   a_560_369# mx
#   a_940_413# m1   a_1099_183# m2  a_1356_413# s1  a_1527_315# s2
#   a_487_47# nd    a_661_47# ns    a_466_369# pd   a_644_369# ps
#   a_1037_47# nf1  a_1033_413# pf1 a_1485_47# nf2  a_1440_413# pf2
# Checked at run time: no kit net is left unnamed, and both cells have the same device
# connections (polarity, gate, source/drain pair) except our SO inverter and the order
# of the SI branch's two stacks (nodes ns, ps): the kit puts SCE and seb next to mx,
# ours puts SI there.
#
# Diffusion (both cells, every device terminal; neither schematic has any). A source or
# drain net that meets no gate and no port and exactly two device terminals is an
# uncontacted series node inside a stack: length poly_space (0.21 um, the gate-to-gate
# space). Every other terminal is contacted: licon_gate_space + licon_size +
# licon_diff_enc1 = 0.055 + 0.17 + 0.06 = 0.285 um (gate edge to diffusion end across
# one contact). Numbers from template.rules (sky130 design rules). Area W x length,
# perimeter 2 (W + length): Magic's own convention (full perimeter; the models have
# permod = 1). Each terminal owns its region (no sharing between neighbours): pessimistic
# for both cells alike, and it covers v0's drawn series regions (0.215 um a terminal).
#
# Wiring: one capacitor to ground per net, the total capacitance of that net in a Magic
# C-only extraction of layout v0 (19 sites; v1 may use 13, so its wires are shorter: a
# safe margin for v1). Produced by extract_v0.tcl on `git show 0f7fb0f:cells/og_sdfso_4/
# og_sdfso_4.mag` in a scratch folder and named by wiring.tcl (nets matched to the
# schematic by devices). A net's figure sums every capacitor on it: to ground, supplies,
# wells, and (counted on both nets) to other signal nets. Lumping coupling to ground
# under-counts anti-phase pairs (ck/ckb couple by 0.74 fF of their 3.4 and 3.1 fF); the
# 13-site v1 has shorter clock wires than v0. The same capacitance goes on the kit's
# corresponding net (mapping above); SO only on ours (the kit has none). Primary inputs
# get none: ideal sources drive them.
#
# Figures, with the characteriser's criteria and procedures (char/measure.tcl):
#   CLK->Q rise/fall at (0.05 ns, 0.005 pF) and (0.2 ns, 0.05 pF): kit 50 % thresholds,
#     linear ramps whose 20-80 % time is the slew; SO at its smallest load (the
#     characteriser's: sdfxtp_1's first load index).
#   setup of D, rise and fall, at clock slew = data slew = 0.05 and 0.2 ns: the data edge
#     at which CLK->Q (Q and SO at their smallest loads) is pushed out by 10 % against
#     settled data; SE = 0, SI = 0. m::search to a 1 ps bracket (the characteriser: 2 ps).
#   CLK->SO rise/fall at (0.05 ns, 0.005 pF), Q at its smallest load; ours only.
#
# Not modelled: wire and contact resistance (v0's own R+C extraction, simulated by the
# same procedures, is 13-17 % slower in CLK->Q and 18-37 % in setup than this bench's
# estimate of v0's sizes, while the kit's extraction is within a few % of its Liberty:
# the ratios hold only for a v1 layout whose resistance is as low as the kit's);
# coupling as coupling; real diffusion sharing and v1's own wires; hold, pulse widths,
# power, leakage; corners outside corners.rules. Ratios compare schematics under one
# estimate: they predict, they do not sign off.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
source [file join $root common rules.tcl]
foreach f {liberty ngspice cells measure} { source [file join $root char $f.tcl] }

set kitcell sky130_fd_sc_hd__sdfxtp_4
set ourcell og_sdfso_4

# total capacitance of each net in the v0 C extraction, fF (see the header)
set wiring {
    ckb 3.080  ck 3.443  seb 1.373  mx 1.224  m1 0.980  m2 1.238  s1 1.119  s2 1.807
    Q 0.635  SO 0.266  nd 0.019  ns 0.022  pd 0.016  ps 0.017  nf1 0.022  pf1 0.018
    nf2 0.019  pf2 0.016
}
set kitports {SCD SI SCE SE}
set kitnets {
    a_27_47# ckb  a_193_47# ck  a_299_47# seb  a_560_369# mx
    a_940_413# m1  a_1099_183# m2  a_1356_413# s1  a_1527_315# s2
    a_487_47# nd  a_661_47# ns  a_466_369# pd  a_644_369# ps
    a_1037_47# nf1  a_1033_413# pf1  a_1485_47# nf2  a_1440_413# pf2
}
# figure: name kind dir slew(ns) load(pF); the points of the comparison (SPEC, R)
set figures {
    {CLK->Q_rise_0.05ns_5fF   arc   rise 0.05 0.005 Q}
    {CLK->Q_fall_0.05ns_5fF   arc   fall 0.05 0.005 Q}
    {CLK->Q_rise_0.2ns_50fF   arc   rise 0.2  0.05  Q}
    {CLK->Q_fall_0.2ns_50fF   arc   fall 0.2  0.05  Q}
    {setup_D_rise_0.05ns      setup rise 0.05 {}    D}
    {setup_D_fall_0.05ns      setup fall 0.05 {}    D}
    {setup_D_rise_0.2ns       setup rise 0.2  {}    D}
    {setup_D_fall_0.2ns       setup fall 0.2  {}    D}
    {CLK->SO_rise_0.05ns_5fF  arc   rise 0.05 0.005 SO}
    {CLK->SO_fall_0.05ns_5fF  arc   fall 0.05 0.005 SO}
}

# --- netlists ---------------------------------------------------------------------------
# Value of a SPICE number with an optional scale suffix (the kit writes w=650000u; with
# the models' scale of 1u both mean micrometres).
proc num {s} {
    if {![regexp -nocase {^([-+0-9.e]+)(meg|[munpfk])?$} $s -> v u]} { error "bad number '$s'" }
    set m [dict create "" 1 k 1e3 meg 1e6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    return [expr {$v * [dict get $m [string tolower $u]]}]
}

# {ports devices} of SUBCKT in PATH; a device is {name d g s b model w l}
proc read_subckt {path subckt} {
    set f [open $path]; set t [read $f]; close $f
    regsub -all {\n\+} $t " " t
    set in 0; set ports ""; set devs {}
    foreach line [split $t \n] {
        # words by whitespace: other cells' lines need not be Tcl lists
        set line [regexp -all -inline {\S+} $line]
        set w [string tolower [lindex $line 0]]
        if {$w eq ".subckt" && [lindex $line 1] eq $subckt} { set ports [lrange $line 2 end]; set in 1; continue }
        if {!$in || $w eq "" || [string index $w 0] eq "*"} continue
        if {$w eq ".ends"} { set in 0; break }
        if {[string index $w 0] ne "x" || [llength $line] < 6} { error "$path: $subckt: unexpected line '$line'" }
        lassign $line n d g s b model
        set W ""; set L ""
        foreach p [lrange $line 6 end] {
            if {[regexp -nocase {^w=(.*)$} $p -> v]} { set W [num $v] }
            if {[regexp -nocase {^l=(.*)$} $p -> v]} { set L [num $v] }
            if {[regexp -nocase {^(ad|as|pd|ps)=} $p]} { error "$path: $n already has $p: the bench adds diffusion itself" }
        }
        if {$W eq "" || $L eq ""} { error "$path: $n has no w or l" }
        lappend devs [list $n $d $g $s $b $model $W $L]
    }
    if {$ports eq ""} { error "$path has no .subckt $subckt" }
    return [list $ports $devs]
}

# The kit's subckt with our port and net names
proc kit_renamed {} {
    global kit kitcell kitports kitnets
    lassign [read_subckt [file join $kit libs.ref [og::r hd_lib] spice [og::r hd_lib].spice] $kitcell] ports devs
    set ports [lmap p $ports {expr {[dict exists $kitports $p] ? [dict get $kitports $p] : $p}}]
    set seen [dict create]
    set out {}
    foreach d $devs {
        set new [lindex $d 0]
        foreach n [lrange $d 1 4] {
            if {[dict exists $kitports $n]} { set n [dict get $kitports $n] }
            if {[dict exists $kitnets $n]} { dict set seen $n 1; set n [dict get $kitnets $n] }
            if {[string match a_* $n]} { error "kit $kitcell: net $n has no name in the bench's map (kit netlist changed?)" }
            lappend new $n
        }
        lappend out [concat $new [lrange $d 5 end]]
    }
    foreach n [dict keys $kitnets] { if {![dict exists $seen $n]} { error "kit $kitcell has no net $n (kit netlist changed?)" } }
    return [list $ports $out]
}

proc polarity {model} { expr {[string match *pfet* $model] ? "p" : "n"} }

# Device connections {polarity gate {source drain}} not shared by the two cells, other
# than the ones the header names
proc topology_diff {a b} {
    foreach which {a b} {
        set s [dict create]
        foreach d [set $which] {
            lassign $d - dn g sn - model
            dict set s [list [polarity $model] $g [lsort [list $dn $sn]]] 1
        }
        set set_$which [dict keys $s]
    }
    set diff {}
    foreach x $set_a { if {$x ni $set_b} { lappend diff "ours only: $x" } }
    foreach x $set_b { if {$x ni $set_a} { lappend diff "kit only: $x" } }
    return [lsearch -all -inline -not -regexp $diff {SO|\mns\M|\mps\M}]
}

# Write SUBCKT with PORTS and DEVS, adding diffusion and wiring, to PATH
proc write_parasitic {path subckt ports devs} {
    global wiring
    set lc [expr {[og::r licon_gate_space] + [og::r licon_size] + [og::r licon_diff_enc1]}]
    set lu [og::r poly_space]
    # nets meeting a gate, and source/drain terminals per net
    set gates [dict create]; set sd [dict create]
    foreach d $devs { dict set gates [lindex $d 2] 1; dict incr sd [lindex $d 1]; dict incr sd [lindex $d 3] }
    set t "* $subckt with the sizing bench's diffusion and wiring estimate\n.subckt $subckt $ports\n"
    foreach d $devs {
        lassign $d n dn g sn b model W L
        set geo {}
        foreach {k net} [list d $dn s $sn] {
            set series [expr {$net ni $ports && ![dict exists $gates $net] && [dict get $sd $net] == 2}]
            set len [expr {$series ? $lu : $lc}]
            lappend geo a$k=[format %.5g [expr {$W * $len}]] p$k=[format %.5g [expr {2 * ($W + $len)}]]
        }
        append t "$n $dn $g $sn $b $model w=[format %.5g $W] l=[format %.5g $L] [join $geo]\n"
    }
    set nets [dict create]
    foreach d $devs { foreach n [lrange $d 1 3] { dict set nets $n 1 } }
    foreach p $ports { dict set nets $p 1 }
    foreach {net c} $wiring {
        if {![dict exists $nets $net]} {
            # only the kit lacks SO; any other missing net means the two cells differ
            if {$net eq "SO" && $subckt ne $::ourcell} continue
            error "$subckt has no net $net: the wiring estimate would not be the same for both cells"
        }
        append t "cw_$net $net VGND ${c}f\n"
    }
    append t ".ends $subckt\n"
    set f [open $path w]; puts -nonewline $f $t; close $f
}

# --- one cell at one corner (a worker process) ----------------------------------------------
proc worker {cell cname src rundir} {
    global kit kitcell ourcell figures
    file mkdir $rundir
    set f [open [file join $rundir .spiceinit] w]
    puts $f "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $f
    lassign [read_subckt $src $ourcell] oports odevs
    if {$cell eq $ourcell} {
        set ports $oports; set devs $odevs
    } else {
        lassign [kit_renamed] ports devs
        set d [topology_diff $odevs $devs]
        if {[llength $d]} { error "the cells differ beyond SO and the SI branch order:\n[join $d \n]" }
    }
    set net [file join $rundir $cell.spice]
    write_parasitic $net $cell $ports $devs
    measure $cell $cname $net $rundir
}

# The figures of CELL (ours or the kit's) at corner CNAME from netlist NET (its subckt
# named CELL, ports as ours); results into RUNDIR/results
proc measure {cell cname net rundir} {
    global kit kitcell ourcell figures
    # the characteriser's description of the flop; the kit's is ours less SO
    cells::read [file join $::root char cells.rules]
    set e [dict get $cells::db $ourcell]
    dict set e outputs [lsearch -all -inline -not -index 0 [dict get $e outputs] SO]
    dict set cells::db $kitcell $e
    if {$cell eq $ourcell} { set c $ourcell } else { set c $kitcell }

    set corner [og::corner $cname]
    set V [dict get $corner vdd]
    set kitlib [file join $kit libs.ref [og::r hd_lib] lib [dict get $corner hd_liberty]]
    set loadcells [lsort -unique [lmap p [cells::get $ourcell outputs] {dict get [lindex $p 1] kit_load}]]
    set klib [lib::read $kitlib [lsort -unique [concat $kitcell $loadcells]]]
    set th [m::thresholds $klib]
    set m::c $c; set m::V $V; set m::th $th; set m::degrade 0.1
    set m::refload [dict create]
    foreach o [cells::outputs $c] {
        set kl [lib::group $klib cell [cells::pinopt $c $o kit_load]]
        set lt [lib::group [lib::timing $kl Q CLK rising_edge] cell_rise]
        set m::loads($o) [lmap x [lib::numlist [lindex [lib::cattr $lt index_2] 0]] {expr {$x * 1e-12}}]
        set m::kitcell($o) $kl
        dict set m::refload $o [lindex $m::loads($o) 0]
    }
    set kc [lib::group $klib cell $kitcell]

    set deck [file join $rundir $c.cir]
    m::deck $deck [file normalize $net] $kit $corner
    ng::start $rundir $deck [file join $rundir $c.ngspice.log]
    set res [dict create]
    foreach fig $figures {
        lassign $fig name kind dir slew load pin
        set s [expr {$slew * 1e-9}]
        if {$kind eq "arc"} {
            if {$pin ni [cells::outputs $c]} continue
            set A [expr {[cells::outval $c $pin 1] == ($dir eq "rise") ? 1 : 0}]
            set loads $m::refload
            dict set loads $pin [expr {$load * 1e-12}]
            set span 0
            dict for {p cl} $loads {
                lassign [m::estimate $p $s $A $cl] de te
                set span [expr {max($span, 2 * $de + 3 * $te)}]
                if {$p eq $pin} { set tstep [m::step $te] }
            }
            set r [m::arc $s $A $loads $tstep $span]
            dict set res $name [dict get $r $pin.d]
        } else {
            set sens [cells::sensitising $c $pin]
            if {[llength $sens] != 1} { error "$c: expected one sensitising state of $pin, got $sens" }
            lassign [lindex $sens 0] assign a1
            set A [expr {$dir eq "rise" ? $a1 : !$a1}]
            set kp [cells::pinopt $c $pin kit_pin]
            if {$kp eq ""} { set kp $pin }
            set ktab [lib::table [lib::group [lib::timing $kc $kp CLK setup_rising] ${dir}_constraint]]
            set guess [expr {[lib::interp $ktab $slew $slew] * 1e-9}]
            set fn [list apply {{s A p pdir assign x} {m::trial setup $x $s $A $p $pdir $assign $s}} \
                        $s $A $pin $dir $assign]
            set step [expr {10e-12 + 0.01 * [m::full $s $dir]}]
            dict set res $name [lindex [m::search $fn $guess $step 1e-12 20] 0]
        }
        puts "$cell $cname $name [format %.4f [expr {[dict get $res $name] * 1e9}]] ns"
        flush stdout
    }
    ng::stop
    set f [open [file join $rundir results] w]
    dict for {k v} $res { puts $f "$k $v" }
    puts $f "simulations $ng::nsim"
    close $f
}

# --- main -------------------------------------------------------------------------------
set kit [og::kit]
# a study script may source this file for its procedures only
if {[info exists ::bench_procs_only]} return
if {[lindex $argv 0] eq "-worker"} {
    lassign [lrange $argv 1 end] cell cname src rundir
    if {[catch {worker $cell $cname $src $rundir} err]} {
        puts stderr "$cell $cname: $err"
        catch ng::stop
        exit 1
    }
    exit 0
}

set opt [dict create -run "" -jobs 3]
set src [file join $here candidate.spice]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[dict exists $opt $a]} { dict set opt $a [lindex $argv [incr i]]
    } elseif {[string index $a 0] eq "-"} { puts stderr "unknown option $a"; exit 2
    } else { set src $a }
}
set src [file normalize $src]
if {![file exists $src]} { puts stderr "no netlist $src"; exit 2 }
set jobs [dict get $opt -jobs]
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 3} { puts stderr "-jobs: 1 to 3"; exit 2 }
set run [dict get $opt -run]
if {$run eq ""} { set run [file join $root build sizing run-[clock seconds]-[pid]] }
set run [file normalize $run]
file mkdir $run
set t0 [clock milliseconds]

# the layout's budget (row heights): reported, not enforced, so that other sizes can be tried
lassign [read_subckt $src $ourcell] - odevs
set over {}
foreach d $odevs {
    lassign $d n - - - - model W
    if {[polarity $model] eq "n" && ($W < 0.42 - 1e-9 || $W > 0.65 + 1e-9)} { lappend over "$n n $W" }
    if {[polarity $model] eq "p" && ($W < 0.42 - 1e-9 || $W > 1.0 + 1e-9)} { lappend over "$n p $W" }
}
set budget [expr {[llength $over] || [llength $odevs] > 42 ? "OUTSIDE" : "within"}]
puts "netlist [file tail $src]: [llength $odevs] devices (v0 40, at most 42), n W 0.42-0.65, p W 0.42-1.0: $budget [join $over {, }]"
puts "run folder $run"

# one worker a cell and corner, at most JOBS at once
set queue {}
foreach cname [og::corner_names] { foreach cell [list $ourcell $kitcell] { lappend queue [list $cell $cname] } }
set running 0; set failed 0
proc launch {} {
    global queue running jobs run src here
    while {$running < $jobs && [llength $queue]} {
        lassign [lindex $queue 0] cell cname
        set queue [lrange $queue 1 end]
        set dir [file join $run $cname $cell]
        set ch [open |[list [info nameofexecutable] [file join $here bench.tcl] -worker $cell $cname $src $dir 2>@1] r]
        fconfigure $ch -blocking 0 -buffering line
        fileevent $ch readable [list collect $ch $cell $cname]
        incr running
    }
    if {!$running} { set ::done 1 }
}
proc collect {ch cell cname} {
    global running failed
    if {[gets $ch line] >= 0} { puts "  $line"; flush stdout; return }
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    if {[catch {close $ch}]} { incr failed; puts "  $cell $cname: FAILED" }
    incr running -1
    launch
}
launch
vwait done

# the table: every figure of both cells, or an error
set missing 0; set nsim 0
set rows {}
foreach cname [og::corner_names] {
    foreach cell [list $ourcell $kitcell] {
        set r [dict create]
        set p [file join $run $cname $cell results]
        if {[file exists $p]} { set f [open $p]; foreach l [split [read $f] \n] { if {$l ne ""} { dict set r {*}$l } }; close $f }
        set res($cname,$cell) $r
        if {[dict exists $r simulations]} { incr nsim [dict get $r simulations] }
    }
    foreach fig $figures {
        lassign $fig name kind - - - pin
        set o [expr {[dict exists $res($cname,$ourcell) $name] ? [dict get $res($cname,$ourcell) $name] : ""}]
        set k [expr {[dict exists $res($cname,$kitcell) $name] ? [dict get $res($cname,$kitcell) $name] : ""}]
        set kitless [expr {$pin eq "SO"}]
        if {$o eq "" || ($k eq "" && !$kitless)} { incr missing; puts stderr "missing: $name at $cname"; continue }
        set os [format %.4f [expr {$o * 1e9}]]
        if {$kitless} { set ks "(none)"; set ratio "-"
        } else { set ks [format %.4f [expr {$k * 1e9}]]; set ratio [format %.3f [expr {$o / $k}]] }
        lappend rows [list [string map {_ " "} $name] $cname $os $ks $ratio]
    }
}
puts ""
puts [format "%-26s %-13s %9s %9s %6s" figure corner "ours ns" "kit ns" ratio]
foreach r $rows { puts [format "%-26s %-13s %9s %9s %6s" {*}$r] }
puts [format "\n%d simulations, %.1f s" $nsim [expr {([clock milliseconds] - $t0) / 1000.0}]]
if {$failed || $missing} { puts stderr "$failed runs failed, $missing figures missing"; exit 1 }
exit 0
