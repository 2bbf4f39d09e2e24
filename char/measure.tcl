# Measurements of one cell in one ngspice session: the deck, the stimuli, and the
# searches. Internal units are SI (s, F, V, J, A); the Liberty writer converts.
#
# The stored state is not clocked in by a preamble: every simulation starts from a
# DC solution with the latch nodes of char/cells.rules held by switches that open at
# 1 ps, so each transient covers only the edge it measures.
namespace eval m {
    variable c            ;# cell name
    variable V            ;# supply
    variable th           ;# thresholds (fractions): in_r in_f out_r out_f lo_r hi_r lo_f hi_f
    variable nodes {}     ;# forced nodes, deck order
    variable t0 20e-12    ;# earliest ramp start (the hold switches open at 1 ps)
    # constraint trials: the first 30 % of an input ramp of 0.25 ns or slower is left to
    # the DC solution (quasi-static); every constraint moved by less than 1 ps beyond
    # the search's own tolerance, and the ss corner ran 25 % faster
    variable skip 0.3
    variable skip_slew 0.25e-9
    variable cache
    array set cache {}
}

# The kit Liberty KLIB's delay and slew thresholds as fractions, by m::th's keys: every
# figure is measured at the thresholds of the library it is compared with.
proc m::thresholds {klib} {
    set th [dict create]
    foreach {k a} {in_r input_threshold_pct_rise in_f input_threshold_pct_fall
                   out_r output_threshold_pct_rise out_f output_threshold_pct_fall
                   lo_r slew_lower_threshold_pct_rise hi_r slew_upper_threshold_pct_rise
                   lo_f slew_lower_threshold_pct_fall hi_f slew_upper_threshold_pct_fall} {
        dict set th $k [expr {[lib::attr $klib $a] / 100.0}]
    }
    return $th
}

# --- deck ---------------------------------------------------------------------
# Ports of SUBCKT in NETLIST, in order (the extracted netlist may order them otherwise).
proc m::ports {netlist subckt} {
    set f [open $netlist]; set text [read $f]; close $f
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[string equal -nocase [lindex $line 0] .subckt]
            && [string equal -nocase [lindex $line 1] $subckt]} {
            return [lmap p [lrange $line 2 end] {if {[string match *=* $p]} continue; set p}]
        }
    }
    error "$netlist has no .subckt $subckt"
}

# Nodes named inside SUBCKT of NETLIST (every token of its element lines but the first
# and parameters; enough to tell whether a net name exists).
proc m::inner_nodes {netlist subckt} {
    set f [open $netlist]; set text [read $f]; close $f
    regsub -all {\n\+} $text " " text
    set in 0; set nodes [dict create]
    foreach line [split $text \n] {
        set w [string tolower [lindex $line 0]]
        if {$w eq ".subckt" && [string equal -nocase [lindex $line 1] $subckt]} { set in 1; continue }
        if {!$in} continue
        if {$w eq ".ends"} break
        foreach t [lrange $line 1 end] { if {![string match *=* $t]} { dict set nodes [string tolower $t] 1 } }
    }
    return [dict keys $nodes]
}

proc m::deck {path netlist kit corner} {
    variable c; variable V; variable nodes
    # the held latch nodes must be nets of this netlist: a switch on a name it lacks
    # would hold a node of its own and nothing else. An R+C extraction splits a net
    # NET into NET.t<k> and NET.n<k> through resistors: one of them (the first in
    # order) stands for the net.
    variable node
    array unset node
    set have [lsort [m::inner_nodes $netlist $c]]
    foreach n [dict keys [cells::nodes $c 1 1]] {
        set l [string tolower $n]
        if {$l in $have} { set node($n) $l; continue }
        set sub [lsearch -inline -glob $have $l.*]
        if {$sub eq ""} { error "$netlist: $c has no net '$n' (char/cells.rules state); label it in the layout" }
        set node($n) $sub
    }
    set ins [concat [cells::get $c clock] [cells::inputs $c]]
    set outs [cells::outputs $c]
    set conn {}
    foreach p [m::ports $netlist $c] {
        switch -- [string toupper $p] {
            VPWR - VPB { lappend conn vdd }
            VGND - VNB { lappend conn 0 }
            default {
                if {[string toupper $p] ni [concat $ins $outs]} { error "$c: unknown port $p" }
                lappend conn [string tolower $p]
            }
        }
    }
    set d "* OGLE characterisation of $c, corner [dict get $corner name]\n"
    append d ".lib \"$kit/libs.tech/combined/sky130.lib.spice\" [dict get $corner section]\n"
    append d ".include \"$netlist\"\n"
    append d ".temp [dict get $corner temp]\n"
    append d ".option reltol=1e-4 trtol=1 noinit\n"
    append d "vdd vdd 0 $V\n"
    append d "xdut $conn $c\n"
    foreach p $ins  { append d "v_[string tolower $p] [string tolower $p] 0 pwl(0 0 1 0)\n" }
    foreach p $outs { append d "c_[string tolower $p] [string tolower $p] 0 1f\n" }
    append d ".model ogforce sw vt=0.5 vh=0.2 ron=1 roff=1e15\n"
    append d "vforce force 0 pwl(0 1 1p 0)\n"
    set nodes [dict keys [cells::nodes $c 1 1]]
    set i 0
    foreach n $nodes {
        append d "s_f$i xdut.$node($n) f$i force 0 ogforce\nv_f$i f$i 0 0\n"
        incr i
    }
    append d ".end\n"
    set f [open $path w]; puts -nonewline $f $d; close $f
}

# --- stimuli --------------------------------------------------------------------
# Full ramp time of an input with 20-80 (kit thresholds) transition SLEW.
proc m::full {slew dir} {
    variable th
    set s [expr {$dir eq "rise" ? "r" : "f"}]
    return [expr {$slew / ([dict get $th hi_$s] - [dict get $th lo_$s])}]
}
# Start of a ramp crossing the input threshold at T.
proc m::ramp_start {t dir slew} {
    variable th
    set frac [expr {$dir eq "rise" ? [dict get $th in_r] : 1.0 - [dict get $th in_f]}]
    return [expr {$t - $frac * [m::full $slew $dir]}]
}

# PWL vector of an input starting at level V0 (0/1) with EDGES {t dir slew}...
# (t: input-threshold crossing). A first ramp that starts before t0 is already under way
# at t0: the input sits at the ramp's value there from time 0 (see m::trial).
proc m::pwl {v0 edges} {
    variable V; variable t0
    set lvl $v0
    set pts [list 0 [expr {$lvl * $V}]]
    set last 0
    foreach e $edges {
        lassign $e t dir slew
        set s [m::ramp_start $t $dir $slew]
        set lvl [expr {$dir eq "rise" ? 1 : 0}]
        set e [expr {$s + [m::full $slew $dir]}]
        if {$s < $t0 && $last == 0} {
            set v [expr {$V * ((1 - $lvl) + (2 * $lvl - 1) * ($t0 - $s) / ($e - $s))}]
            set pts [list 0 [format %.6e $v] [format %.6e $t0] [format %.6e $v] [format %.6e $e] [expr {$lvl * $V}]]
            set last $e
            continue
        }
        # back-to-back ramps (a pulse as narrow as its edges) touch; keep times increasing
        if {$s < $last - 1e-15} { error "stimulus: ramp at [format %.4g $s] s overlaps the one before" }
        if {$s <= $last} { set s [expr {$last + 1e-14}] }
        lappend pts [format %.6e $s] [expr {(1 - $lvl) * $V}] [format %.6e $e] [expr {$lvl * $V}]
        set last $e
    }
    return $pts
}

# One transient. IN: dict pin -> {v0 edges}; LOAD: dict out -> F; M, S: latch values;
# MEAS: {name args}... Returns the dict of measures.
proc m::sim {in load M S stop tmax meas} {
    variable c; variable V; variable nodes
    set alt {}
    dict for {p w} $in {
        lappend alt "alter @v_[string tolower $p]\[pwl\] = \[ [m::pwl {*}$w] \]"
    }
    dict for {p cl} $load { lappend alt [format "alter c_%s = %.6e" [string tolower $p] $cl] }
    set lv [cells::nodes $c $M $S]
    set i 0
    foreach n $nodes { lappend alt "alter @v_f$i\[dc\] = [expr {[dict get $lv $n] * $V}]"; incr i }
    return [ng::tran $alt $stop $tmax $meas]
}

# measures of output crossings: NAME20 NAME50 NAME80 for each output, direction DIR,
# after TD
proc m::out_meas {outs dirs td} {
    variable th; variable V
    set l {}
    foreach o $outs dir $dirs {
        set s [expr {$dir eq "rise" ? "r" : "f"}]
        set lo [expr {$dir eq "rise" ? [dict get $th lo_r] : [dict get $th hi_f]}]
        set hi [expr {$dir eq "rise" ? [dict get $th hi_r] : [dict get $th lo_f]}]
        set mid [dict get $th out_$s]
        set o [string tolower $o]
        foreach {k f} [list a $lo b $mid c $hi] {
            lappend l [list ${o}_$k [format "when v(%s)=%.6g %s=1 td=%.6e" $o [expr {$f * $V}] $dir $td]]
        }
    }
    return $l
}

# input settings: constant levels for every input but those in EDGES (dict pin -> {v0 edges})
proc m::inputs {assign clk edges} {
    variable c
    if {[llength $clk] == 1} { set clk [list $clk {}] }
    set in [dict create [cells::get $c clock] $clk]
    dict for {p v} $assign { dict set in $p [list $v {}] }
    return [dict merge $in $edges]
}

# --- clock to output ---------------------------------------------------------------
# One clock edge storing A into a flop holding !A. LOADS: dict out -> F. TMAX: largest
# step; SPAN: time allowed after the clock ramp (doubled until every output has switched).
# Returns dict: per output o: o.d (delay), o.t (transition); E (supply energy).
proc m::arc {slew A loads tmax span} {
    variable c; variable V; variable t0
    set clk [cells::get $c clock]
    set tc [expr {$t0 + [dict get $m::th in_r] * [m::full $slew rise]}]
    set in [m::inputs [cells::assign_for $c $A] [list 0 [list [list $tc rise $slew]]] {}]
    set outs [cells::outputs $c]
    set dirs [lmap o $outs {expr {[cells::outval $c $o $A] ? "rise" : "fall"}}]
    set stop [expr {$tc + [m::full $slew rise] + $span}]
    for {set try 0} {$try < 4} {incr try} {
        set meas [m::out_meas $outs $dirs $t0]
        lappend meas [list e [format "integ i(vdd) from=0 to=%.6e" $stop]]
        set r [m::sim $in $loads $A [expr {!$A}] $stop $tmax $meas]
        set ok 1
        foreach o $outs { if {![dict exists $r [string tolower $o]_c]} { set ok 0 } }
        if {$ok && [dict exists $r e]} break
        set stop [expr {2 * $stop}]
    }
    if {!$ok} { error "$c: no $dirs output transition at slew $slew loads $loads" }
    set res [dict create E [expr {-$V * [dict get $r e]}] stop $stop]
    foreach o $outs {
        set l [string tolower $o]
        dict set res $o.d [expr {[dict get $r ${l}_b] - $tc}]
        dict set res $o.t [expr {abs([dict get $r ${l}_c] - [dict get $r ${l}_a])}]
    }
    return $res
}

# Energy drawn from VPWR by a clock pulse that changes nothing (stored A, data A):
# {E_rise E_fall}
proc m::clock_energy {slew A settle} {
    variable c; variable V; variable t0
    set t1 [expr {$t0 + [dict get $m::th in_r] * [m::full $slew rise]}]
    set t2 [expr {$t1 + [m::full $slew rise] + $settle}]
    set tb [m::ramp_start $t2 fall $slew]
    set stop [expr {$t2 + [m::full $slew fall] + $settle}]
    set in [m::inputs [cells::assign_for $c $A] [list 0 [list [list $t1 rise $slew] [list $t2 fall $slew]]] {}]
    set loads [dict create]
    foreach o [cells::outputs $c] { dict set loads $o [lindex $m::loads($o) 0] }
    set meas [list [list er [format "integ i(vdd) from=0 to=%.6e" $tb]] \
                  [list ef [format "integ i(vdd) from=%.6e to=%.6e" $tb $stop]] \
                  [list q [format "find v(%s) at=%.6e" [string tolower [lindex [cells::outputs $c] 0]] $stop]]]
    set tmax [m::step $slew]
    set r [m::sim $in $loads $A $A $stop $tmax $meas]
    m::check_level $r q [cells::outval $c [lindex [cells::outputs $c] 0] $A] "clock energy"
    return [list [expr {-$V * [dict get $r er]}] [expr {-$V * [dict get $r ef]}]]
}

proc m::check_level {r name want what} {
    variable V
    if {![dict exists $r $name] || abs([dict get $r $name] - $want * $V) > 0.1 * $V} {
        error "$m::c: $what: $name is [expr {[dict exists $r $name] ? [dict get $r $name] : {?}}], want [expr {$want * $V}]"
    }
}

# Input pin capacitance {rise fall} (F): the charge a ramp of SLEW draws over the full
# swing, the largest over the states of the other inputs (clock included). The clock
# pin is toggled with the flop already holding what its inputs select, so that the
# output does not move.
proc m::pin_cap {pin slew settle} {
    variable c; variable V; variable t0
    set clkpin [cells::get $c clock]
    set others [lsort [lsearch -all -inline -not -exact [concat $clkpin [cells::inputs $c]] $pin]]
    set n [llength $others]
    set t1 [expr {$t0 + [dict get $m::th in_r] * [m::full $slew rise]}]
    set t2 [expr {$t1 + [m::full $slew rise] + $settle}]
    set tb [m::ramp_start $t2 fall $slew]
    set stop [expr {$t2 + [m::full $slew fall] + $settle}]
    set loads [dict create]
    foreach o [cells::outputs $c] { dict set loads $o [lindex $m::loads($o) 0] }
    set src v_[string tolower $pin]
    set meas [list [list qr [format "integ i(%s) from=0 to=%.6e" $src $tb]] \
                  [list qf [format "integ i(%s) from=%.6e to=%.6e" $src $tb $stop]]]
    set cr 0.0; set cf 0.0
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set a [dict create]; set i 0
        foreach p $others { dict set a $p [expr {($k >> ($n - 1 - $i)) & 1}]; incr i }
        set data [dict remove $a $clkpin]
        if {$pin eq $clkpin} {
            set M [cells::eval [cells::get $c next_state] $data]; set S $M; set clk 0
            set edges [dict create $pin [list 0 [list [list $t1 rise $slew] [list $t2 fall $slew]]]]
        } else {
            set clk [dict get $a $clkpin]
            dict set data $pin 0
            set M [expr {$clk ? 0 : [cells::eval [cells::get $c next_state] $data]}]
            set S [expr {$clk ? $M : 0}]
            set data [dict remove $data $pin]
            set edges [dict create $pin [list 0 [list [list $t1 rise $slew] [list $t2 fall $slew]]]]
        }
        set in [m::inputs $data $clk $edges]
        set r [m::sim $in $loads $M $S $stop [m::step $slew] $meas]
        set cr [expr {max($cr, abs([dict get $r qr]) / $V)}]
        set cf [expr {max($cf, abs([dict get $r qf]) / $V)}]
    }
    return [list $cr $cf]
}

# --- leakage ------------------------------------------------------------------------
# Supply current (A, drawn) with inputs ASSIGN (clock included) and stored value Q.
proc m::leakage {assign Q} {
    variable c; variable V
    set clk [dict get $assign [cells::get $c clock]]
    set data [dict remove $assign [cells::get $c clock]]
    # clock low: the master follows the inputs; clock high: it holds what the slave shows
    set M [expr {$clk ? $Q : [cells::eval [cells::get $c next_state] $data]}]
    set in [m::inputs $data [list $clk {}] {}]
    set loads [dict create]
    foreach o [cells::outputs $c] { dict set loads $o [lindex $m::loads($o) 0] }
    set stop 2e-9
    set meas [list [list il "avg i(vdd) from=1e-9 to=2e-9"]]
    set want [cells::nodes $c $M $Q]
    foreach o [cells::outputs $c] {
        lappend meas [list o_[string tolower $o] "find v([string tolower $o]) at=2e-9"]
    }
    set i 0
    foreach n [dict keys $want] { lappend meas [list n$i "find v(xdut.$m::node($n)) at=2e-9"]; incr i }
    set r [m::sim $in $loads $M $Q $stop 50e-12 $meas]
    # the state must be the intended one after the hold switches have opened
    foreach o [cells::outputs $c] {
        m::check_level $r o_[string tolower $o] [cells::outval $c $o $Q] "leakage state $assign Q=$Q"
    }
    set i 0
    foreach n [dict keys $want] {
        m::check_level $r n$i [dict get $want $n] "leakage state $assign Q=$Q node $n"; incr i
    }
    return [expr {-[dict get $r il]}]
}

# --- constraints --------------------------------------------------------------------
# Reference clock-to-output delay of the observed output (data long settled), and its
# transition: {d0 t0}
proc m::ref_delay {slew A} {
    variable cache
    set k ref,$slew,$A
    if {![info exists cache($k)]} {
        set o [lindex [cells::outputs $m::c] 0]
        lassign [m::estimate $o $slew $A [dict get $m::refload $o]] de te
        set r [m::arc $slew $A $m::refload [m::step $te] [expr {2 * $de + 3 * $te}]]
        set cache($k) [list [dict get $r $o.d] [dict get $r $o.t]]
    }
    return $cache($k)
}

# One constraint trial. KIND setup|hold|pwhigh|pwlow; X: setup or hold time, or pulse
# width (s). PIN/PDIR/ASSIGN/A: constrained pin, its edge, the other inputs, the value
# the edge stores (setup) or must not disturb (hold). Returns {pass f dm}: f = delay/d0
# - 1 when the observed output switched to its value, "" otherwise; dm (setup, hold) the
# time from the data's threshold to the flip of the master's first node, "" if it did
# not flip.
proc m::trial {kind x slew_c A pin pdir assign slew_d} {
    variable c; variable t0; variable V
    lassign [m::ref_delay $slew_c $A] d0 tr0
    set o [lindex [cells::outputs $c] 0]
    set odir [expr {[cells::outval $c $o $A] ? "rise" : "fall"}]
    set clk [cells::get $c clock]
    # A trial only times the output's 50 % crossing against d0: with a step of 0.3 of
    # the output transition every constraint and pulse width of the tt tables came
    # within 1 ps of those found with 0.1, in less than half the time (1.0: up to 5 ps).
    # The delay and transition tables keep a tenth.
    set tmax [expr {0.3 * $tr0}]
    set fc [m::full $slew_c rise]
    switch -- $kind {
        setup - hold {
            set newlvl [expr {$pdir eq "rise"}]
            set pfull [m::full $slew_d $pdir]
            # clock threshold time tc, data threshold time td
            if {$kind eq "setup"} { set td [expr {-$x}] } else { set td $x }
            # A slow ramp starts moving the cell only well into its swing: the first
            # skip of it is left to the DC solution at its value there (quasi-static),
            # so the transient starts later (m::pwl)
            set starts {}
            foreach {st sl F} [list [expr {-[dict get $m::th in_r] * $fc}] $slew_c $fc \
                                    [m::ramp_start $td $pdir $slew_d] $slew_d [m::full $slew_d $pdir]] {
                lappend starts [expr {$st + ($sl >= $m::skip_slew ? $m::skip * $F : 0.0)}]
            }
            set tc [expr {$t0 - min(0.0, [lindex $starts 0], [lindex $starts 1]) }]
            set td [expr {$tc + $td}]
            set clkw [list 0 [list [list $tc rise $slew_c]]]
            set pw [list [expr {!$newlvl}] [list [list $td $pdir $slew_d]]]
            set in [m::inputs $assign 0 [dict create $clk $clkw $pin $pw]]
            # setup: the flop holds the old data everywhere; hold: the master has A
            if {$kind eq "setup"} { set M [expr {!$A}] } else { set M $A }
            set S [expr {!$A}]
            # long enough to see push-outs to 60 % and a master upset by late data (the
            # master closes while the clock is near its threshold, well before 1/4 of
            # its ramp is left)
            set stop [expr {$tc + max(1.6 * $d0, 0.25 * $fc + 1.2 * $d0) + 0.5 * $tr0}]
            # the master's first node flips when the data gets there: to A (setup) or
            # away from it (hold)
            lassign [dict get [cells::get $c state] master] pn plvl
            set to [expr {$kind eq "setup" ? $A : !$A}]
            set pdirn [expr {($to ? $plvl : !$plvl) ? "rise" : "fall"}]
            set probe [list dm [format "when v(xdut.%s)=%.6g %s=1 td=%.6e" $m::node($pn) [expr {0.5 * $V}] $pdirn \
                [expr {max(0.0, [m::ramp_start $td $pdir $slew_d])}]]]
        }
        pwhigh {
            set tc [expr {$t0 + [dict get $m::th in_r] * $fc}]
            set clkw [list 0 [list [list $tc rise $slew_c] [list [expr {$tc + $x}] fall $slew_c]]]
            set in [m::inputs [cells::assign_for $c $A] 0 [dict create $clk $clkw]]
            set M $A; set S [expr {!$A}]
            set stop [expr {$tc + max(1.6 * $d0, $x + 0.5 * $fc + 1.2 * $d0) + 0.5 * $tr0}]
        }
        pwlow {
            set tf [expr {$t0 + (1.0 - [dict get $m::th in_f]) * [m::full $slew_c fall]}]
            set tc [expr {$tf + $x}]
            set clkw [list 1 [list [list $tf fall $slew_c] [list $tc rise $slew_c]]]
            set in [m::inputs [cells::assign_for $c $A] 0 [dict create $clk $clkw]]
            set M [expr {!$A}]; set S [expr {!$A}]
            set stop [expr {$tc + 1.6 * $d0 + 0.5 * $tr0}]
        }
    }
    set meas [m::out_meas [list $o] [list $odir] [expr {max(0.0, $tc - [dict get $m::th in_r] * $fc)}]]
    lappend meas [list fin [format "find v(%s) at=%.6e" [string tolower $o] $stop]]
    if {[info exists probe]} { lappend meas $probe }
    set r [m::sim $in $m::refload $M $S $stop $tmax $meas]
    set want [cells::outval $c $o $A]
    set l [string tolower $o]
    set f ""
    if {[dict exists $r ${l}_b]} { set f [expr {([dict get $r ${l}_b] - $tc) / $d0 - 1.0}] }
    set settled [expr {abs([dict get $r fin] - $want * $V) < 0.1 * $V}]
    set pass [expr {$f ne "" && $f <= $m::degrade && $settled}]
    set dm [expr {[dict exists $r dm] ? [dict get $r dm] - $td : ""}]
    return [list $pass [expr {$settled ? $f : ""}] $dm]
}

# Smallest passing X, at most LIMIT trials. Near the boundary the push-out f grows like
# 1/(x - x0) (metastability), so u = -1/f is nearly linear in x, and a trial whose
# output never switched is taken as u = 0 (f infinite). Far from the boundary f says
# nothing, but the time dm the data took to reach the master does: PREDICT (a command
# prefix, or "") maps a trial's dm to an estimate of the boundary. From GUESS: the
# estimate when there is one, else steps doubling from STEP, until a pass and a fail are
# known; then false position on u (Illinois) once an end has felt the boundary, else
# the estimate if it lies inside, else bisection. Stops when the bracket is below TOL or
# a trial's push-out is within 5 % of the criterion. FLOOR: no smaller X is tried; when
# it passes it is the answer. Returns {x dm}, dm of the trial nearest x that had one.
proc m::search {trial guess step tol limit {floor ""} {predict ""}} {
    set ug [expr {-1.0 / $m::degrade}]
    set x $guess
    if {$floor ne "" && $x < $floor} { set x $floor }
    set n 0; set side 0; set wl 1.0; set wh 1.0
    set hi ""; set lo ""; set fhi ""; set flo ""; set hi2 ""; set fhi2 ""
    set est ""; set dms {}; set tried {}
    while {1} {
        lassign [{*}$trial $x] p f dm; incr n
        m::dbg "  trial $n $x -> $p $f $dm"
        lappend tried $x
        if {$dm ne ""} {
            lappend dms [list $x $dm]
            if {$predict ne ""} { set est [{*}$predict $dm] }
        }
        if {$p} {
            if {$floor ne "" && $x <= $floor} { return [list $x [m::nearest_dm $dms $x]] }
            if {$hi eq "" || $x < $hi} {
                set hi2 $hi; set fhi2 $fhi; set hi $x; set fhi $f
                if {$side == 1} { set wl [expr {$wl * 0.5}] }
                set wh 1.0; set side 1
            }
        } elseif {$lo eq "" || $x > $lo} {
            set lo $x; set flo $f
            if {$side == -1} { set wh [expr {$wh * 0.5}] }
            set wl 1.0; set side -1
        }
        if {$f ne "" && abs($f - $m::degrade) < 0.05 * $m::degrade} { return [list $x [m::nearest_dm $dms $x]] }
        if {$hi ne "" && $lo ne "" && $hi - $lo <= $tol} break
        if {$n >= $limit} {
            if {$hi ne "" && $lo ne ""} break
            error "search: no bracket after $n trials (last x $x)"
        }
        # an estimate is worth a trial when it is new and inside what is known
        set useest [expr {$est ne "" && ($hi eq "" || $est < $hi) && ($lo eq "" || $est > $lo)
                          && [lsearch -real -sorted [lsort -real $tried] $est] < 0}]
        if {$useest} { foreach t $tried { if {abs($t - $est) < 0.5 * $tol} { set useest 0 } } }
        if {$hi ne "" && $lo ne "" && ($flo ne "" || $fhi ne "" && $fhi > 0.01)} {
            set x [m::falsepos $lo $flo $hi $fhi $wl $wh]
            set w [expr {$hi - $lo}]
            set x [expr {min(max($x, $lo + 0.03 * $w), $hi - 0.03 * $w)}]
        } elseif {$useest} {
            set x $est
            # a little to the side not yet seen, so that the next trial likely brackets
            if {$hi eq ""} { set x [expr {$x + 2 * $tol}] } elseif {$lo eq ""} { set x [expr {$x - 2 * $tol}] }
            set est ""
        } elseif {$hi ne "" && $lo ne ""} {
            set x [expr {0.5 * ($lo + $hi)}]
        } elseif {$hi eq ""} {
            set x [expr {$lo + $step}]; set step [expr {2 * $step}]
        } elseif {$fhi ne "" && $fhi2 ne "" && $fhi > 0.01 && $fhi > $fhi2} {
            # two passes that both felt the boundary: follow their line, a bit past it
            set u1 [expr {-1.0 / $fhi}]; set u2 [expr {-1.0 / max($fhi2, 0.002)}]
            set x [expr {$hi + ($ug - $u1) * ($hi2 - $hi) / ($u2 - $u1)}]
            set x [expr {max($x - 0.5 * $tol, $hi - $step)}]
            set step [expr {2 * $step}]
        } else {
            set x [expr {$hi - $step}]; set step [expr {2 * $step}]
        }
        if {$floor ne "" && $x < $floor} { set x $floor }
    }
    set x [m::falsepos $lo $flo $hi $fhi 1.0 1.0]
    return [list $x [m::nearest_dm $dms $x]]
}

proc m::nearest_dm {dms x} {
    set best ""; set bd ""
    foreach d $dms {
        if {$bd eq "" || abs([lindex $d 0] - $x) < $bd} { set bd [expr {abs([lindex $d 0] - $x)}]; set best [lindex $d 1] }
    }
    return $best
}

# x where u reaches -1/degrade on the line between the bracket ends (u = 0 for an
# end that never switched), the ends weighted by WL and WH
proc m::falsepos {lo flo hi fhi wl wh} {
    set ug [expr {-1.0 / $m::degrade}]
    set ul [expr {$flo eq "" ? 0.0 : -1.0 / max($flo, 0.002)}]
    set uh [expr {$fhi eq "" ? 0.0 : -1.0 / max($fhi, 0.002)}]
    set a [expr {$wl * ($ul - $ug)}]; set b [expr {$wh * ($uh - $ug)}]
    if {$a == $b || $a * $b > 0} { return [expr {0.5 * ($lo + $hi)}] }
    return [expr {$lo + ($hi - $lo) * $a / ($a - $b)}]
}

# Expected {delay transition} of output O (kit cell of its loads) at SLEW and load CL.
proc m::estimate {o slew A cl} {
    set t [lib::timing $m::kitcell($o) Q CLK rising_edge]
    set dir [expr {[cells::outval $m::c $o $A] ? "rise" : "fall"}]
    set d [lib::interp [lib::table [lib::group $t cell_$dir]] [expr {$slew * 1e9}] [expr {$cl * 1e12}]]
    set tr [lib::interp [lib::table [lib::group $t ${dir}_transition]] [expr {$slew * 1e9}] [expr {$cl * 1e12}]]
    return [list [expr {max($d, 0.05) * 1e-9}] [expr {max($tr, 0.01) * 1e-9}]]
}

# Largest time step: a tenth of the expected transition of what is measured, never below
# 0.5 ps: coarser steps stretch transitions. (Measured with ngspice 45 on og_sdfso_4 v1's R+C
# extraction at tt_025C_1v80, make char-bench with this step at the whole expected transition:
# Q's rise transition at the smallest slew and load came out 29.5 ps against 26.7 ps, 10.7 %
# longer, its fall 6.8 % longer, and 106 of the 770 figures moved by more than 1 % or 0.5 ps.)
# Input ramps are exact at any step (PWL corners are breakpoints).
proc m::step {args} { expr "max(0.5e-12, 0.1 * min(1.0, [join $args ,]))" }

proc m::dbg {s} { if {[info exists ::env(OG_CHAR_DEBUG)]} { puts $s } }
