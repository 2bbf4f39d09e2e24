# Characterise the cells of char/cells.rules at one corner and write their Liberty.
#   tclsh char/characterise.tcl -corner NAME -out FILE -run DIR [-netlist CELL=PATH]... [-reuse 1]
# One ngspice session a cell, one thread, fixed options; indices, thresholds, units
# and templates come from the kit's hd Liberty of the corner, read at run time.
set here [file dirname [file normalize [info script]]]
source [file join $here .. common rules.tcl]
foreach f {liberty ngspice cells measure write_lib cell_width} { source [file join $here $f.tcl] }

set opt [dict create -corner "" -out "" -run "" -netlist {} -reuse 0]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "unknown option $k"; exit 2 }
    if {$k eq "-netlist"} { dict lappend opt $k {*}[split $v =] } else { dict set opt $k $v }
}
set kit [og::kit]
set corner [og::corner [dict get $opt -corner]]
set cname [dict get $corner name]
set V [dict get $corner vdd]
set rundir [file normalize [dict get $opt -run]]
file mkdir $rundir
cells::read [file join $here cells.rules]
set netlists [dict get $opt -netlist]

# --- the kit Liberty of this corner: header, and the kit cells whose indices and loads ---
# --- each cell row of cells.rules names (kit_cell, kit_load) ---------------------------
set kitcells {}
foreach c [cells::names] {
    lappend kitcells [cells::get $c kit_cell]
    foreach o [cells::outputs $c] { lappend kitcells [cells::pinopt $c $o kit_load] }
}
set kitlib [file join $kit libs.ref [og::r hd_lib] lib [dict get $corner hd_liberty]]
set klib [lib::read $kitlib [lsort -unique $kitcells]]
set oc [lib::group $klib operating_conditions $cname]
if {abs([lib::attr $oc voltage] - $V) > 1e-9 || abs([lib::attr $oc temperature] - [dict get $corner temp]) > 1e-9} {
    error "corners.rules $cname ($V V, [dict get $corner temp] C) disagrees with $kitlib"
}
set m::V $V
set th [m::thresholds $klib]
if {[lib::attr $klib slew_derate_from_library] != 1.0} { error "kit slew derate is not 1" }
set m::th $th
foreach {k u want} [list time_unit [lib::attr $klib time_unit] 1ns \
                         leakage_power_unit [lib::attr $klib leakage_power_unit] 1nW] {
    if {$u ne $want} { error "kit $k is $u; the writer assumes $want" }
}
if {[lib::cattr $klib capacitive_load_unit] ne {1.0000000000 pf}} { error "kit capacitance unit changed" }
set m::degrade 0.1

proc kitcell {name} { lib::group $::klib cell $name }
proc idx {g k} { lib::numlist [lindex [lib::cattr $g $k] 0] }
proc fl {l s} { lmap x $l {expr {$x * $s}} }
proc elapsed {} { format %.1f [expr {([clock milliseconds] - $::t_start) / 1000.0}] }
proc note {s} { puts "[elapsed] s  $s"; flush stdout }

# Cost of each part of a cell's characterisation, for the benchmark (make char-bench):
# CPU seconds of ngspice and this process, simulations, transient time points, wall
# seconds since the previous mark. Written to run.info; nothing reads it for a result.
namespace eval stat { variable last ""; variable rows {} }
proc stat::mark {name} {
    variable last; variable rows
    set now [list [ng::cpu] $ng::nsim $ng::nsteps [clock milliseconds]]
    if {$last ne "" && $name ne ""} {
        lassign $last c0 n0 s0 w0
        lassign $now c1 n1 s1 w1
        if {$n1 > $n0 || $c1 - $c0 > 0.05} {
            lappend rows [format "part %s %s cpu %.2f sims %d steps %d wall %.1f" $m::c [string map {" " _} $name] \
                [expr {$c1 - $c0}] [expr {$n1 - $n0}] [expr {$s1 - $s0}] [expr {($w1 - $w0) / 1000.0}]]
        }
    }
    set last $now
}

# --- one cell -------------------------------------------------------------------------
proc characterise {c netlist} {
    global V th rundir R
    stat::mark ""
    setup_cell $c $netlist
    stat::mark setup
    foreach part {clock_power arcs constraints pulse_widths caps leakage} {
        if {[info exists ::env(OG_CHAR_PARTS)] && $part ni $::env(OG_CHAR_PARTS)} continue
        part_$part $c
        stat::mark $part
    }
    ng::stop
    return $R
}

# indices and templates from the kit; the deck; the ngspice session
proc setup_cell {c netlist} {
    global V th rundir R
    set m::c $c
    set kc [kitcell [cells::get $c kit_cell]]
    set clk [cells::get $c clock]
    set outs [cells::outputs $c]
    set prim [lindex $outs 0]
    set R [dict create]

    # indices, as the kit writes them (strings) and as numbers (s, F)
    set kq [lib::timing $kc Q CLK rising_edge]
    set si [idx [lib::group $kq cell_rise] index_1]
    dict set R idx slew $si
    foreach o $outs {
        set kl [kitcell [cells::pinopt $c $o kit_load]]
        set lt [lib::group [lib::timing $kl Q CLK rising_edge] cell_rise]
        dict set R idx load,$o [idx $lt index_2]
        set m::loads($o) [fl [idx $lt index_2] 1e-12]
        set m::kitcell($o) $kl
        set kp [lib::group [lib::power $kl Q CLK] rise_power]
        dict set R idx pslew,$o [idx $kp index_1]
        dict set R idx pload,$o [idx $kp index_2]
        foreach a [idx $kp index_2] b [idx $lt index_2] {
            if {abs($a - $b) > 1e-4 * $b} { error "kit power and delay load indices differ for $o" }
        }
    }
    set kcp [lib::group [lib::power $kc $clk] rise_power]
    dict set R idx clkp [idx $kcp index_1]
    set mpw [lib::group [lib::timing $kc $clk $clk min_pulse_width] rise_constraint]
    dict set R idx mpw [idx $mpw index_1]
    # the kit's table templates, by their use
    set kd [lindex [cells::inputs $c] 0]
    if {[cells::pinopt $c $kd kit_pin] ne ""} { set kd [cells::pinopt $c $kd kit_pin] }
    set vio [lib::group [lib::timing $kc $kd $clk setup_rising] rise_constraint]
    foreach {k g} [list del [lib::group $kq cell_rise] mpw $mpw vio $vio pin $kcp \
                       pout [lib::group [lib::power $kc Q CLK] rise_power]] {
        dict set R tmpl $k [lindex [lib::args $g] 0]
    }
    set m::refload [dict create]
    foreach o $outs { dict set m::refload $o [lindex $m::loads($o) 0] }
    # constraints and pulse widths: push-out of the observed output, every output at its
    # smallest load

    set deck [file join $rundir $c.cir]
    m::deck $deck [file normalize $netlist] $::kit $::corner
    ng::start $rundir $deck [file join $rundir $c.ngspice.log]
    note "$c: ngspice session up"
}

# clock pin energy without output change (averaged over the stored value)
proc part_clock_power {c} {
    upvar #0 R R V V
    set clk [cells::get $c clock]
    set prim [lindex [cells::outputs $c] 0]

    # clock pin energy without output change (averaged over the stored value)
    set settle [expr {2 * [lindex [m::estimate $prim 0.01e-9 1 [lindex $m::loads($prim) 0]] 0]}]
    set er {}; set ef {}
    foreach s [fl [dict get $R idx clkp] 1e-9] {
        lassign [m::clock_energy $s 0 $settle] r0 f0
        lassign [m::clock_energy $s 1 $settle] r1 f1
        lappend er [expr {0.5 * ($r0 + $r1)}]; lappend ef [expr {0.5 * ($f0 + $f1)}]
    }
    dict set R clkpow rise $er
    dict set R clkpow fall $ef
    note "$c: clock pin energy"
}

# clock to output: every output's table with the others at their smallest load
proc part_arcs {c} {
    upvar #0 R R V V
    set clk [cells::get $c clock]
    set outs [cells::outputs $c]
    set prim [lindex $outs 0]
    set si [dict get $R idx slew]
    array set sims {}
    foreach o $outs {
        foreach dir {rise fall} A {1 0} {
            if {[cells::outval $c $o $A] != ($dir eq "rise")} { set A [expr {!$A}] }
            set dl {}; set tl {}; set pl {}
            set i 0
            foreach s [fl $si 1e-9] {
                set dr {}; set tr {}; set pr {}
                set j 0
                foreach cl $m::loads($o) {
                    set loads [dict create]
                    foreach p $outs { dict set loads $p [lindex $m::loads($p) 0] }
                    dict set loads $o $cl
                    set key $i,$A,$loads
                    if {![info exists sims($key)]} {
                        set span 0; set te 1
                        dict for {p pl_} $loads {
                            lassign [m::estimate $p $s $A $pl_] de_ te_
                            set span [expr {max($span, 2 * $de_ + 3 * $te_)}]
                            if {$p eq $o} { set te $te_ }
                        }
                        set sims($key) [m::arc $s $A $loads [m::step $te] $span]
                    }
                    set r $sims($key)
                    lappend dr [dict get $r $o.d]; lappend tr [dict get $r $o.t]
                    set sw [expr {0.5 * $V * $V * [tcl::mathop::+ {*}[dict values $loads]]}]
                    if {$o eq $prim} {
                        set ec [lindex [dict get $R clkpow rise] $i]
                        lappend pr [expr {[dict get $r E] - $sw - $ec}]
                    } else {
                        # only what this output's load adds; the shared energy is the
                        # observed output's (both switch on every change)
                        set l0 [dict create]
                        foreach p $outs { dict set l0 $p [lindex $m::loads($p) 0] }
                        set r0 $sims($i,$A,$l0)
                        set sw0 [expr {0.5 * $V * $V * [tcl::mathop::+ {*}[dict values $l0]]}]
                        lappend pr [expr {([dict get $r E] - $sw) - ([dict get $r0 E] - $sw0)}]
                    }
                    incr j
                }
                lappend dl $dr; lappend tl $tr; lappend pl $pr
                incr i
            }
            dict set R arc $o cell_$dir $dl
            dict set R arc $o ${dir}_transition $tl
            dict set R arc $o ${dir}_power $pl
        }
        note "$c: $clk -> $o tables ($ng::nsim simulations so far)"
        stat::mark "$clk->$o tables"
    }
}

# C at point (i, j) of the calibration array CALV for KEY: known, else from the
# neighbours done (additively from three, else the left one, else the one above)
proc calib {calv key i j} {
    upvar $calv cal
    set im [expr {$i - 1}]; set jm [expr {$j - 1}]
    foreach {a b} [list $i $j] { if {[info exists cal($key,$a,$b)]} { return $cal($key,$a,$b) } }
    if {[info exists cal($key,$i,$jm)] && [info exists cal($key,$im,$j)] && [info exists cal($key,$im,$jm)]} {
        return [expr {$cal($key,$i,$jm) + $cal($key,$im,$j) - $cal($key,$im,$jm)}]
    }
    if {[info exists cal($key,$i,$jm)]} { return $cal($key,$i,$jm) }
    if {[info exists cal($key,$im,$j)]} { return $cal($key,$im,$j) }
    return ""
}

# setup and hold of every data input
proc part_constraints {c} {
    upvar #0 R R
    set clk [cells::get $c clock]
    set kc [kitcell [cells::get $c kit_cell]]
    foreach p [cells::inputs $c] {
        set kp [cells::pinopt $c $p kit_pin]
        if {$kp eq ""} { set kp $p }
        set kt [lib::timing $kc $kp $clk setup_rising]
        set ci1 [idx [lib::group $kt rise_constraint] index_1]
        set ci2 [idx [lib::group $kt rise_constraint] index_2]
        dict set R idx con1 $ci1
        dict set R idx con2 $ci2
        foreach kind {setup hold} {
            set kt [lib::timing $kc $kp $clk ${kind}_rising]
            foreach pdir {rise fall} {
                set ktab [lib::table [lib::group $kt ${pdir}_constraint]]
                set rows {}
                set i 0
                foreach sc $ci1 {
                    set row {}
                    set j 0
                    foreach sd $ci2 {
                        set worst ""
                        foreach sens [cells::sensitising $c $p] {
                            lassign $sens assign a1
                            if {$kind eq "setup"} {
                                set A [expr {$pdir eq "rise" ? $a1 : !$a1}]
                            } else {
                                set A [expr {$pdir eq "rise" ? !$a1 : $a1}]
                            }
                            # Guess: a base (an earlier pin's result for this kind and stored
                            # value, else the kit's) moved by this series' offset from its
                            # base at the nearest point done (left, else above)
                            set key $p,$kind,$A
                            set base ""
                            foreach q [cells::inputs $c] {
                                if {$q ne $p && [info exists res($q,$kind,$A,$i,$j)]} { set base $res($q,$kind,$A,$i,$j); break }
                            }
                            set fromkit [expr {$base eq ""}]
                            if {$fromkit} { set base [expr {[lib::interp $ktab $sc $sd] * 1e-9}] }
                            set jm [expr {$j - 1}]; set im [expr {$i - 1}]
                            if {[info exists off($key,$i,$jm)]} { set o $off($key,$i,$jm)
                            } elseif {[info exists off($key,$im,$j)]} { set o $off($key,$im,$j)
                            } elseif {$fromkit && [info exists off0($kind,$A)]} { set o $off0($kind,$A)
                            } else { set o 0.0 }
                            set guess [expr {$base + $o}]
                            m::dbg "$p $kind $pdir A=$A ($i,$j): base $base offset $o"
                            set fn [list apply {{kind s_c A p pdir assign s_d x} {
                                m::trial $kind $x $s_c $A $p $pdir $assign $s_d}} \
                                $kind [expr {$sc * 1e-9}] $A $p $pdir $assign [expr {$sd * 1e-9}]]
                            set step [expr {10e-12 + 0.01 * [m::full [expr {$sd * 1e-9}] $pdir]}]
                            # the boundary is where the data reaches the master as it
                            # closes: x = dm + C (setup) or C - dm (hold), dm measured in
                            # each trial; C, set by the clock and the master, is learnt
                            # per kind, stored value and point, for every pin
                            set sign [expr {$kind eq "setup" ? 1 : -1}]
                            set C [calib cal $kind,$A $i $j]
                            set pred [expr {$C ne "" ? [list apply {{s C dm} {expr {$s * $dm + $C}}} $sign $C] : ""}]
                            lassign [m::search $fn $guess $step 2e-12 16 "" $pred] v dm
                            if {$dm ne ""} { set cal($kind,$A,$i,$j) [expr {$v - $sign * $dm}] }
                            set res($key,$i,$j) $v
                            set off($key,$i,$j) [expr {$v - $base}]
                            if {$fromkit && ![info exists off0($kind,$A)]} { set off0($kind,$A) $off($key,$i,$j) }
                            if {$worst eq "" || $v > $worst} { set worst $v }
                        }
                        lappend row $worst
                        incr j
                    }
                    lappend rows $row
                    incr i
                }
                dict set R con $p $kind $pdir $rows
            }
            stat::mark "$kind $p"
        }
        note "$c: setup and hold of $p ($ng::nsim simulations so far)"
    }
}

# minimum pulse widths of the clock (high: rise_constraint, low: fall_constraint)
proc part_pulse_widths {c} {
    upvar #0 R R
    set clk [cells::get $c clock]
    set kc [kitcell [cells::get $c kit_cell]]
    set kmt [lib::timing $kc $clk $clk min_pulse_width]
    foreach kind {pwhigh pwlow} ldir {rise fall} {
        set ktab [lib::table [lib::group $kmt ${ldir}_constraint]]
        set row {}
        foreach sc [dict get $R idx mpw] {
            set s [expr {$sc * 1e-9}]
            set floor [m::full $s rise]
            set worst ""
            foreach A {0 1} {
                set fn [list apply {{kind s A x} {m::trial $kind $x $s $A "" "" {} ""}} $kind $s $A]
                set v [lindex [m::search $fn [expr {[lib::interp $ktab $sc] * 1e-9}] 20e-12 1e-12 16 $floor] 0]
                if {$worst eq "" || $v > $worst} { set worst $v }
            }
            lappend row $worst
        }
        dict set R mpw $ldir $row
    }
    note "$c: clock pulse widths ($ng::nsim simulations so far)"
}

# input capacitance, at the middle slew of the index
proc part_caps {c} {
    upvar #0 R R
    set clk [cells::get $c clock]
    set si [dict get $R idx slew]
    foreach p [concat $clk [cells::inputs $c]] {
        dict set R cap $p [m::pin_cap $p [expr {[lindex $si 3] * 1e-9}] 1e-9]
    }
    note "$c: pin capacitance"
}

# leakage of every input and stored state, with gmin far below the currents (1e-15
# and 1e-18 differ by 0.3 %, 1e-12 triples the leakage)
proc part_leakage {c} {
    upvar #0 R R
    set clk [cells::get $c clock]
    set prim [lindex [cells::outputs $c] 0]
    ng::cmd {{option gmin=1e-18}}
    set pins [lsort [concat $clk [cells::inputs $c]]]
    set n [llength $pins]
    set leak {}
    for {set k 0} {$k < (1 << ($n + 1))} {incr k} {
        set a [dict create]; set when {}
        set b 0
        foreach p [concat $pins $prim] {
            set v [expr {($k >> ($n - $b)) & 1}]
            if {$p ne $prim} { dict set a $p $v }
            lappend when [expr {$v ? $p : "!$p"}]
            incr b
        }
        set Q [expr {($k & 1)}]
        lappend leak [list [join $when &] [m::leakage $a $Q]]
    }
    dict set R leak $leak
    note "$c: leakage of [llength $leak] states ($ng::nsim simulations)"
}

# --- Liberty of one cell ----------------------------------------------------------------
# ORDER: the ports of the cell's netlist (.subckt line). Pins and pg_pins are written in
# that order, the one pin order every view of the cell keeps (checks/pin_order.sh).
proc write_cell {c R order} {
    global V
    set kc [kitcell [cells::get $c kit_cell]]
    set clk [cells::get $c clock]
    set outs [cells::outputs $c]
    foreach {v k} {tdel del tmpw mpw tvio vio tpi pin tpo pout} { set $v [dict get $R tmpl $k] }
    set nW [expr {$V * 1e9}]

    lw::beg "cell (\"$c\")"
    set sum 0.0
    foreach l [dict get $R leak] {
        lw::beg "leakage_power ()"
        lw::line "value : [lw::num [expr {[lindex $l 1] * $nW}]];"
        lw::line "when : \"[lindex $l 0]\";"
        lw::end
        set sum [expr {$sum + [lindex $l 1] * $nW}]
    }
    lw::line "area : [lw::num [expr {[cell_width $c] * [og::r cell_height]}]];"
    lw::line "cell_footprint : \"[cells::get $c footprint]\";"
    lw::line "cell_leakage_power : [lw::num [expr {$sum / [llength [dict get $R leak]]}]];"
    lw::line "dont_touch : false;"
    lw::beg "ff (\"IQ\",\"IQ_N\")"
    lw::line "clocked_on : \"$clk\";"
    lw::line "next_state : \"[cells::get $c next_state]\";"
    lw::end
    set pgdef {VGND {primary_ground VNB} VNB {pwell ""} VPB {nwell ""} VPWR {primary_power VPB}}
    set ins [concat $clk [cells::inputs $c]]
    set sig [lmap p $order {if {[dict exists $pgdef $p]} continue; set p}]
    if {[lsort $sig] ne [lsort [concat $ins $outs]] || [llength $order] != [llength $sig] + [dict size $pgdef]} {
        error "$c: netlist ports ($order) are not the pins of cells.rules ([concat $ins $outs]) and the four supplies"
    }
    foreach p $order {
        if {[dict exists $pgdef $p]} {
            lassign [dict get $pgdef $p] type bias
            lw::beg "pg_pin (\"$p\")"
            lw::line "pg_type : \"$type\";"
            if {$bias ne ""} { lw::line "related_bias_pin : \"$bias\";" } else { lw::line "physical_connection : \"device_layer\";" }
            lw::line "voltage_name : \"$p\";"
            lw::end
            continue
        }
        lw::beg "pin (\"$p\")"
        if {$p in $ins} {
            lassign [dict get $R cap $p] cr cf
            lw::line "capacitance : [lw::num [expr {0.5 * ($cr + $cf) * 1e12}]];"
            lw::line "clock : \"[expr {$p eq $clk ? "true" : "false"}]\";"
            lw::line "direction : \"input\";"
            lw::line "fall_capacitance : [lw::num [expr {$cf * 1e12}]];"
            if {$p eq $clk} {
                lw::beg "internal_power ()"
                foreach d {fall rise} {
                    lw::table ${d}_power $tpi [dict get $R idx clkp] {} \
                        [list [fl [dict get $R clkpow $d] 1e12]]
                }
                lw::end
            }
            set kpin [lib::group $kc pin [expr {[cells::pinopt $c $p kit_pin] ne "" ? [cells::pinopt $c $p kit_pin] : $p}]]
            lw::line "max_transition : [lib::attr $kpin max_transition];"
            if {$p ne $clk} { lw::line "nextstate_type : \"[cells::pinopt $c $p nextstate_type]\";" }
            lw::line "related_ground_pin : \"VGND\";"
            lw::line "related_power_pin : \"VPWR\";"
            lw::line "rise_capacitance : [lw::num [expr {$cr * 1e12}]];"
            if {$p eq $clk} {
                lw::beg "timing ()"
                lw::table fall_constraint $tmpw [dict get $R idx mpw] {} [list [fl [dict get $R mpw fall] 1e9]]
                lw::line "related_output_pin : \"[lindex $outs 0]\";"
                lw::line "related_pin : \"$clk\";"
                lw::table rise_constraint $tmpw [dict get $R idx mpw] {} [list [fl [dict get $R mpw rise] 1e9]]
                lw::line "timing_type : \"min_pulse_width\";"
                lw::line "violation_delay_degrade_pct : [lw::num [expr {100 * $m::degrade}]];"
                lw::end
            } else {
                foreach kind {setup hold} {
                    lw::beg "timing ()"
                    foreach d {fall rise} {
                        lw::table ${d}_constraint $tvio [dict get $R idx con1] [dict get $R idx con2] \
                            [lmap r [dict get $R con $p $kind $d] {fl $r 1e9}]
                        if {$d eq "fall"} { lw::line "related_pin : \"$clk\";" }
                    }
                    lw::line "timing_type : \"${kind}_rising\";"
                    lw::line "violation_delay_degrade_pct : [lw::num [expr {100 * $m::degrade}]];"
                    lw::end
                }
            }
        } else {
            lw::line "direction : \"output\";"
            lw::line "function : \"[cells::pinopt $c $p function]\";"
            lw::beg "internal_power ()"
            foreach d {fall rise} {
                if {$d eq "rise"} { lw::line "related_pin : \"$clk\";" }
                lw::table ${d}_power $tpo [dict get $R idx pslew,$p] [dict get $R idx pload,$p] \
                    [lmap r [dict get $R arc $p ${d}_power] {fl $r 1e12}]
            }
            lw::end
            set maxt 0
            foreach d {rise fall} {
                foreach r [dict get $R arc $p ${d}_transition] { foreach v $r { set maxt [expr {max($maxt, $v)}] } }
            }
            lw::line "max_capacitance : [lindex [dict get $R idx load,$p] end];"
            lw::line "max_transition : [lw::num [expr {$maxt * 1e9}]];"
            lw::line "power_down_function : \"(!VPWR + VGND)\";"
            lw::line "related_ground_pin : \"VGND\";"
            lw::line "related_power_pin : \"VPWR\";"
            lw::beg "timing ()"
            foreach t {cell_fall cell_rise fall_transition} {
                lw::table $t $tdel [dict get $R idx slew] [dict get $R idx load,$p] \
                    [lmap r [dict get $R arc $p $t] {fl $r 1e9}]
            }
            lw::line "related_pin : \"$clk\";"
            lw::table rise_transition $tdel [dict get $R idx slew] [dict get $R idx load,$p] \
                [lmap r [dict get $R arc $p rise_transition] {fl $r 1e9}]
            lw::line "timing_sense : \"non_unate\";"
            lw::line "timing_type : \"rising_edge\";"
            lw::end
        }
        lw::end
    }
    # the scan view: SO is the scan output (OpenROAD DFT stitches SO -> SI), Q is not
    lw::beg "test_cell ()"
    lw::beg "ff (\"IQ\",\"IQ_N\")"
    lw::line "clocked_on : \"$clk\";"
    lw::line "next_state : \"[cells::get $c test_next_state]\";"
    lw::end
    foreach p $sig {
        lw::beg "pin (\"$p\")"
        lw::line "direction : \"[expr {$p in $ins ? "input" : "output"}]\";"
        if {$p in $outs} { lw::line "function : \"[cells::pinopt $c $p function]\";" }
        set st [cells::pinopt $c $p signal_type]
        if {$st ne ""} { lw::line "signal_type : \"$st\";" }
        lw::end
    }
    lw::end
    lw::end
}

# --- main ---------------------------------------------------------------------------------
set t_start [clock milliseconds]
# a test harness sources this file for its procedures only
if {[info exists ::og_char_procs_only]} return
set f [open [file join $rundir .spiceinit] w]
puts $f "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
close $f
set results [dict create]
foreach c [cells::names] {
    if {![dict exists $netlists $c]} {
        set p [file join $::env(BUILD) cells $c $c.rcx.spice]
    } else { set p [dict get $netlists $c] }
    if {![file exists $p]} { puts stderr "no netlist for $c: $p"; exit 2 }
    dict set order $c [m::ports $p $c]
    # the measured figures are kept in the run folder; -reuse 1 writes the Liberty
    # from them without simulating (to work on the writer)
    set keep [file join $rundir $c.results]
    if {[dict get $opt -reuse]} {
        set f [open $keep]; dict set results $c [read $f]; close $f
        continue
    }
    dict set results $c [characterise $c $p]
    set f [open $keep w]; puts $f [dict get $results $c]; close $f
}

set templates {}
foreach c [cells::names] { lappend templates {*}[dict values [dict get $results $c tmpl]] }
lw::beg "library (\"[og::r library]__$cname\")"
lw::header $klib $cname [lsort -unique $templates]
foreach c [cells::names] { write_cell $c [dict get $results $c] [dict get $order $c] }
lw::end
set out [dict get $opt -out]
file mkdir [file dirname $out]
set f [open $out.tmp w]
fconfigure $f -translation lf
puts -nonewline $f $lw::out
close $f
file rename -force $out.tmp $out
note "wrote $out ($ng::nsim simulations)"
# what the tests print and check: the netlist simulated, the effort
set f [open [file join $rundir run.info] w]
puts $f "netlists $netlists\nsimulations $ng::nsim\nseconds [elapsed]"
puts $f "steps $ng::nsteps"
foreach r $stat::rows { puts $f $r }
close $f
