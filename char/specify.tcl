# Generates the specify section of cells/og_sdfso_4/og_sdfso_4.v from the Liberty:
# CLK->Q and CLK->SO rise/fall delays, setup/hold of D, SI, SE against CLK rising and
# the CLK high/low minimum pulse widths, each read at one stated table point (the
# spec_* rules of checks/cosim/cosim.rules) by bilinear interpolation.
# One specparam set per corner of corners.rules: the first corner is the default,
# `define OGLE_CORNER_<name> selects another (no SDF needed).
# The Liberty of a corner is lib/ogle__<corner>.lib; without it the run stops.
# -lib CORNER=FILE names another (a stand-in of checks/cosim/standin_lib.tcl, a test
# copy). The text names its source, so a model made from a stand-in no longer matches
# once the characterised Liberty is committed.
# Usage: tclsh char/specify.tcl [-lib CORNER=FILE]... (-print | -check MODEL | -update MODEL)
source [file join [file dirname [info script]] .. common rules.tcl]
og::read_rules [file join $og::root checks cosim cosim.rules]
set cellname og_sdfso_4

# ---------------------------------------------------------------- Liberty reader
proc lib_tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    regexp -all -inline {"[^"]*"|[^\s(){}:;,"]+|[(){}:;,]} $text
}
proc unq {s} { string trim $s \" }
# statements: {attr NAME VALUE} {complex NAME ARGS} {group TYPE ARGS BODY}
proc lib_stmts {toks iv} {
    upvar $iv i
    set out {}
    set n [llength $toks]
    while {$i < $n} {
        set name [lindex $toks $i]; incr i
        if {$name eq "\}"} { return $out }
        if {$name eq ";"} continue
        set t [lindex $toks $i]; incr i
        if {$t eq ":"} {
            lappend out [list attr $name [unq [lindex $toks $i]]]
            incr i
            if {[lindex $toks $i] eq ";"} { incr i }
        } elseif {$t eq "("} {
            set args {}
            while {[set a [lindex $toks $i]] ne ")"} {
                if {$i >= $n} { error "Liberty: unclosed '(' after $name" }
                if {$a ne ","} { lappend args [unq $a] }
                incr i
            }
            incr i
            if {[lindex $toks $i] eq "\{"} {
                incr i
                lappend out [list group $name $args [lib_stmts $toks i]]
            } else {
                if {[lindex $toks $i] eq ";"} { incr i }
                lappend out [list complex $name $args]
            }
        } else {
            error "Liberty: '$t' after '$name'"
        }
    }
    return $out
}
proc lib_parse {text} { set i 0; lib_stmts [lib_tokens $text] i }
proc groups {body type} {
    set l {}
    foreach s $body { if {[lindex $s 0] eq "group" && [lindex $s 1] eq $type} { lappend l $s } }
    return $l
}
proc group_named {body type name} {
    foreach g [groups $body $type] { if {$name in [lindex $g 2]} { return $g } }
    return {}
}
proc attr {body name} {
    foreach s $body { if {[lindex $s 0] eq "attr" && [lindex $s 1] eq $name} { return [lindex $s 2] } }
    return {}
}
proc complex {body name} {
    foreach s $body { if {[lindex $s 0] eq "complex" && [lindex $s 1] eq $name} { return [lindex $s 2] } }
    return {}
}
proc numlist {s} {
    set l {}
    foreach w [split [join $s ,] ,] { if {[string trim $w] ne ""} { lappend l [expr {double([string trim $w])}] } }
    return $l
}
proc brace_end {text i} {
    set depth 0
    set n [string length $text]
    for {set k [string first "\{" $text $i]} {$k < $n} {incr k} {
        switch -- [string index $text $k] {
            "\{" { incr depth }
            "\}" { if {[incr depth -1] == 0} { return $k } }
        }
    }
    error "Liberty: unbalanced braces"
}

# Reads FILE -> dict: head (library-level statements before the first cell), cell (body)
proc lib_read {file cellname} {
    set f [open $file]; set text [read $f]; close $f
    if {![regexp -indices "\\mcell\\s*\\(\\s*\"?$cellname\"?\\s*\\)" $text m]} {
        error "$file has no cell $cellname"
    }
    set c0 [lindex $m 0]
    set head_end [expr {[regexp -indices {\mcell\s*\(} $text hm] ? [lindex $hm 0] : $c0}]
    set head [lindex [lib_parse "[string range $text 0 [expr {$head_end - 1}]]\}"] 0 3]
    set cell [lindex [lib_parse [string range $text $c0 [brace_end $text $c0]]] 0 3]
    return [dict create head $head cell $cell]
}

# value of a table group at the point given as a dict of Liberty variable -> value
proc lookup {lib tbl point what} {
    set tmpl [lindex $tbl 2 0]
    set body [lindex $tbl 3]
    set vars {}; set idx {}
    if {$tmpl ne "scalar"} {
        set tg [group_named [dict get $lib head] lu_table_template $tmpl]
        if {$tg eq ""} { error "$what: no lu_table_template $tmpl" }
        foreach k {1 2 3} {
            set v [attr [lindex $tg 3] variable_$k]
            if {$v eq ""} break
            set ix [complex $body index_$k]
            if {$ix eq ""} { set ix [complex [lindex $tg 3] index_$k] }
            lappend vars $v; lappend idx [numlist $ix]
        }
    }
    set rows {}
    foreach r [complex $body values] { lappend rows [numlist $r] }
    # axis positions: for each variable, (lower index, weight)
    set pos {}
    foreach v $vars ix $idx {
        if {![dict exists $point $v]} { error "$what: table variable $v not set by the table point" }
        set x [dict get $point $v]
        set n [llength $ix]
        if {$n == 1} { lappend pos [list 0 0.0]; continue }
        if {$x < [lindex $ix 0] - 1e-12 || $x > [lindex $ix end] + 1e-12} {
            error "$what: $v = $x outside the table (\[lindex $ix 0\] .. [lindex $ix end]); no extrapolation"
        }
        set k 0
        while {$k < $n - 2 && $x > [lindex $ix [expr {$k + 1}]]} { incr k }
        set x0 [lindex $ix $k]; set x1 [lindex $ix [expr {$k + 1}]]
        lappend pos [list $k [expr {($x - $x0) / ($x1 - $x0)}]]
    }
    switch [llength $vars] {
        0 { return [lindex $rows 0 0] }
        1 {
            set r [lindex $rows 0]
            if {[llength $rows] > 1} { set r {}; foreach row $rows { lappend r [lindex $row 0] } }
            lassign [lindex $pos 0] k w
            return [expr {[lindex $r $k] * (1 - $w) + [lindex $r [expr {min($k + 1, [llength $r] - 1)}]] * $w}]
        }
        2 {
            lassign [lindex $pos 0] i wi
            lassign [lindex $pos 1] j wj
            set i1 [expr {min($i + 1, [llength $rows] - 1)}]
            set j1 [expr {min($j + 1, [llength [lindex $rows 0]] - 1)}]
            set a [lindex $rows $i $j]; set b [lindex $rows $i $j1]
            set c [lindex $rows $i1 $j]; set d [lindex $rows $i1 $j1]
            return [expr {(1 - $wi) * ((1 - $wj) * $a + $wj * $b) + $wi * ((1 - $wj) * $c + $wj * $d)}]
        }
        default { error "$what: 3-D tables not handled" }
    }
}

# timing group of PIN related to CLK with TYPE
proc arc {lib pin type} {
    set p [group_named [dict get $lib cell] pin $pin]
    if {$p eq ""} { error "no pin $pin in $::cellname" }
    foreach t [groups [lindex $p 3] timing] {
        if {[attr [lindex $t 3] timing_type] eq $type && [attr [lindex $t 3] related_pin] in {CLK ""}} { return $t }
    }
    error "pin $pin has no $type arc from CLK"
}
proc table {lib t name what point} {
    set g [groups [lindex $t 3] $name]
    if {$g eq ""} { error "$what: no $name table" }
    lookup $lib [lindex $g 0] $point "$what $name"
}
proc ns {x} {
    set s [format %.3f $x]
    if {$s eq "-0.000"} { set s 0.000 }
    return $s
}

# specparams of one corner -> ordered list name value
proc corner_values {lib} {
    set head [dict get $lib head]
    if {[attr $head time_unit] ne "1ns"} { error "time_unit is [attr $head time_unit], want 1ns" }
    set cu [complex $head capacitive_load_unit]
    if {[lindex $cu 0] != 1 || [string tolower [lindex $cu 1]] ne "pf"} { error "capacitive_load_unit is $cu, want 1 pf" }
    foreach e {rise fall} {
        foreach {side want} [list lower [og::r spec_slew_lo_pct] upper [og::r spec_slew_hi_pct]] {
            set have [attr $head slew_${side}_threshold_pct_$e]
            if {$have eq "" || $have != $want} { error "slew_${side}_threshold_pct_$e is '$have', want $want" }
        }
    }
    set slew [og::r spec_slew]
    set out {}
    foreach pin {Q SO} {
        set t [arc $lib $pin rising_edge]
        set pt [dict create input_net_transition $slew total_output_net_capacitance [og::r spec_load_$pin]]
        set p [string tolower $pin]
        lappend out tpd_clk_${p}_r [ns [table $lib $t cell_rise "CLK->$pin" $pt]]
        lappend out tpd_clk_${p}_f [ns [table $lib $t cell_fall "CLK->$pin" $pt]]
    }
    set pt [dict create related_pin_transition $slew constrained_pin_transition $slew]
    foreach pin {D SI SE} {
        set p [string tolower $pin]
        foreach {kind type} {tsu setup_rising th hold_rising} {
            set t [arc $lib $pin $type]
            lappend out ${kind}_${p}_r [ns [table $lib $t rise_constraint "$pin $type" $pt]]
            lappend out ${kind}_${p}_f [ns [table $lib $t fall_constraint "$pin $type" $pt]]
        }
    }
    set clk [group_named [dict get $lib cell] pin CLK]
    set mpw {}
    foreach t [groups [lindex $clk 3] timing] {
        if {[attr [lindex $t 3] timing_type] eq "min_pulse_width"} { set mpw $t }
    }
    if {$mpw ne ""} {
        set pt [dict create related_pin_transition $slew]
        lappend out tw_clk_hi [ns [table $lib $mpw rise_constraint "CLK min_pulse_width" $pt]]
        lappend out tw_clk_lo [ns [table $lib $mpw fall_constraint "CLK min_pulse_width" $pt]]
    } else {
        foreach {n a} {hi min_pulse_width_high lo min_pulse_width_low} {
            set v [attr [lindex $clk 3] $a]
            if {$v eq ""} { error "CLK has neither a min_pulse_width arc nor $a" }
            lappend out tw_clk_$n [ns $v]
        }
    }
    return $out
}

# ---------------------------------------------------------------- text
set BEGIN "    // ---- BEGIN generated by char/specify.tcl from the Liberty; do not edit (make specify) ----"
set END   "    // ---- END generated by char/specify.tcl ----"

proc source_of {corner overrides} {
    set committed [file join $og::root lib ogle__$corner.lib]
    if {[dict exists $overrides $corner]} {
        set file [dict get $overrides $corner]
    } elseif {[file exists $committed]} {
        set file $committed
    } else {
        # never a silent fall-back: a stand-in is used only when named with -lib
        error "no lib/ogle__$corner.lib (the committed Liberty); a stand-in must be named with -lib $corner=FILE"
    }
    if {![file exists $file] || [file size $file] == 0} { error "Liberty $file is missing or empty" }
    set f [open $file]; set first [gets $f]; close $f
    if {[string match "/\* STAND-IN*" $first]} {
        set label "STAND-IN Liberty [file tail $file] (kit sdfxtp_4 numbers, not this cell's)"
    } else {
        set label "lib/[file tail $file]"
    }
    return [list $file $label]
}

proc generate {overrides} {
    global BEGIN END cellname
    set corners [og::corner_names]
    set L [list $BEGIN]
    lappend L "    // Table point: input transition [og::r spec_slew] ns ([og::r spec_slew_lo_pct]-[og::r spec_slew_hi_pct] %) on CLK, D, SI, SE;"
    lappend L "    // load Q [og::r spec_load_Q] pF, SO [og::r spec_load_SO] pF; bilinear interpolation; ns, rounded to 1 ps."
    lappend L "    // Default corner [lindex $corners 0]; `define OGLE_CORNER_<corner> selects another."
    set k 0
    foreach corner [concat [lrange $corners 1 end] [lindex $corners 0]] {
        lassign [source_of $corner $overrides] file label
        set vals [corner_values [lib_read $file $cellname]]
        if {$k == [llength $corners] - 1} {
            if {$k > 0} { lappend L "`else" }
        } else {
            lappend L [expr {$k == 0 ? "`ifdef OGLE_CORNER_$corner" : "`elsif OGLE_CORNER_$corner"}]
        }
        lappend L "    // $corner from $label"
        foreach {n v} $vals { lappend L [format "    specparam %-13s = %s;" $n $v] }
        incr k
    }
    if {[llength $corners] > 1} { lappend L "`endif" }
    lappend L "    specify"
    lappend L "        (posedge CLK => (Q  : state)) = (tpd_clk_q_r,  tpd_clk_q_f);"
    lappend L "        (posedge CLK => (SO : state)) = (tpd_clk_so_r, tpd_clk_so_f);"
    foreach {pin c} {D c_d SI c_si SE c_se} {
        set p [string tolower $pin]
        foreach {e x} {posedge r negedge f} {
            lappend L [format "        \$setuphold(posedge CLK, %s %-2s, tsu_%s_%s, th_%s_%s, notifier, %s, %s, CLK_d, %s_d);" \
                $e $pin $p $x $p $x $c $c $pin]
        }
    }
    lappend L "        \$width(posedge CLK &&& awake, tw_clk_hi, 0, notifier);"
    lappend L "        \$width(negedge CLK &&& awake, tw_clk_lo, 0, notifier);"
    lappend L "    endspecify"
    lappend L $END
    return $L
}

proc model_region {model} {
    global BEGIN END
    set f [open $model]; set lines [split [read $f] \n]; close $f
    set a [lsearch -exact $lines $BEGIN]
    set b [lsearch -exact $lines $END]
    if {$a < 0 || $b < $a} { error "$model has no generated specify region (markers)" }
    return [list $lines $a $b]
}

set overrides {}
set mode ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -lib { lassign [split [lindex $argv [incr i]] =] c f; dict set overrides $c $f }
        -print { set mode print }
        -check - -update { set mode [string range $a 1 end]; set model [lindex $argv [incr i]] }
        default { puts stderr "usage: specify.tcl \[-lib CORNER=FILE\]... (-print | -check MODEL | -update MODEL)"; exit 2 }
    }
}
if {[catch {generate $overrides} gen]} { puts stderr "specify.tcl: $gen"; exit 2 }
switch $mode {
    print { puts [join $gen \n] }
    update {
        lassign [model_region $model] lines a b
        set lines [concat [lrange $lines 0 [expr {$a - 1}]] $gen [lrange $lines [expr {$b + 1}] end]]
        set f [open $model w]; puts -nonewline $f [join $lines \n]; close $f
        puts "updated [llength $gen] lines of $model"
    }
    check {
        lassign [model_region $model] lines a b
        set have [lrange $lines $a $b]
        set bad 0
        for {set k 0} {$k < max([llength $have], [llength $gen])} {incr k} {
            if {[lindex $have $k] ne [lindex $gen $k]} {
                if {[incr bad] <= 10} {
                    puts "line [expr {$a + $k + 1}]:\n  model:     [lindex $have $k]\n  generated: [lindex $gen $k]"
                }
            }
        }
        puts "specify check: $bad differing lines of [llength $gen] generated"
        exit [expr {$bad > 0}]
    }
    default { puts stderr "no mode"; exit 2 }
}
