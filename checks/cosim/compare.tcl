# Compares the ngspice run (wave.txt) with the Verilog model run (vlog.txt) cycle by cycle:
# Q and SO of both at each sample point of events.txt. A SPICE level between the
# cosim_vlo_frac and cosim_vhi_frac thresholds is X, and X never matches.
# Also measures the SPICE CLK->Q and CLK->SO delays (50 % to 50 %) for the report.
# Writes REPORT (mismatches by cycle, then a 'summary' line) and prints the summary.
# Usage: tclsh checks/cosim/compare.tcl DIR STIMDIR VLOG CORNER LABEL [MODEL]
#   DIR holds wave.txt (and receives report.txt, samples.txt); STIMDIR holds stim.txt, events.txt;
#   MODEL: the .v whose CORNER delays are listed next to the SPICE ones (not compared)
source [file join [file dirname [info script]] .. .. common rules.tcl]
og::read_rules [file join [file dirname [info script]] cosim.rules]
lassign $argv dir stimdir vlog corner label modelfile
set vdd [dict get [og::corner $corner] vdd]
set vhi [expr {[og::r cosim_vhi_frac] * $vdd}]
set vlo [expr {[og::r cosim_vlo_frac] * $vdd}]

set kinds {}
set f [open [file join $stimdir stim.txt]]
while {[gets $f line] >= 0} {
    if {[string index $line 0] ne "#"} { dict set kinds [lindex $line 0] [lindex $line 1] }
}
close $f
set samples {}
set rises {}
set f [open [file join $stimdir events.txt]]
while {[gets $f line] >= 0} {
    if {[string index $line 0] eq "#"} continue
    lassign $line t sig v
    if {$sig eq "sample"} { lappend samples [list $v [expr {$t * 1e-12}]] }
    if {$sig eq "CLK" && $v == 1} { lappend rises [expr {$t * 1e-12}] }
}
close $f

# waveform columns: time v(clk) v(q) v(so)
set T {}; set Vq {}; set Vso {}
set f [open [file join $dir wave.txt]]
gets $f
while {[gets $f line] >= 0} {
    if {[llength $line] < 4} continue
    lappend T [lindex $line 0]; lappend Vq [lindex $line 2]; lappend Vso [lindex $line 3]
}
close $f
set n [llength $T]
if {$n < 2} { puts stderr "compare: no waveform in $dir/wave.txt"; exit 2 }
# a cut input is unusable, never a run of mismatches or of nothing: the stimulus must have
# samples, the waveform must reach the last one, the model must hold every one
if {![llength $samples]} { puts stderr "compare: no sample points in $stimdir/events.txt"; exit 2 }
if {[llength $samples] != [og::r cosim_cycles]} {
    puts stderr "compare: $stimdir/events.txt holds [llength $samples] sample points, not cosim_cycles [og::r cosim_cycles] (cut?)"; exit 2
}
set tlast [lindex $samples end 1]
if {[lindex $T end] < $tlast} {
    puts stderr "compare: $dir/wave.txt ends at [lindex $T end] s, before the last sample at $tlast s (run cut?)"; exit 2
}

# linear interpolation at increasing times, one sweep
set cursor 0
proc at {t vec} {
    global T n cursor
    while {$cursor < $n - 2 && [lindex $T [expr {$cursor + 1}]] < $t} { incr cursor }
    set t0 [lindex $T $cursor]; set t1 [lindex $T [expr {$cursor + 1}]]
    if {$t < $t0 || $t > $t1} { return "" }
    set a [lindex $vec $cursor]; set b [lindex $vec [expr {$cursor + 1}]]
    return [expr {$t1 == $t0 ? $a : $a + ($b - $a) * ($t - $t0) / ($t1 - $t0)}]
}
proc logic {v} {
    global vhi vlo
    if {$v eq ""} { return - }
    expr {$v > $vhi ? 1 : ($v < $vlo ? 0 : "x")}
}
# first 50 % crossing of vec after t (within one period), by the same sweep idea
proc cross {t vec} {
    global T n
    set half [expr {$::vdd / 2.0}]
    set lo 0; set hi [expr {$n - 1}]
    while {$hi - $lo > 1} { set m [expr {($lo + $hi) / 2}]; if {[lindex $T $m] < $t} { set lo $m } else { set hi $m } }
    set tend [expr {$t + [og::r cosim_period] * 1e-9 * 0.5}]
    for {set k $lo} {$k < $n - 1 && [lindex $T $k] < $tend} {incr k} {
        set a [lindex $vec $k]; set b [lindex $vec [expr {$k + 1}]]
        if {($a - $half) * ($b - $half) < 0} {
            set ta [lindex $T $k]; set tb [lindex $T [expr {$k + 1}]]
            return [list [expr {$ta + ($half - $a) * ($tb - $ta) / ($b - $a)}] [expr {$b > $a ? "r" : "f"}]]
        }
    }
    return {}
}

set model {}
set f [open $vlog]
while {[gets $f line] >= 0} {
    if {[string index $line 0] ne "#" && [llength $line] == 3} { dict set model [lindex $line 0] [lrange $line 1 2] }
}
close $f

foreach s $samples {
    if {![dict exists $model [lindex $s 0]]} {
        puts stderr "compare: $vlog has no model value for cycle [lindex $s 0] (model run cut?)"; exit 2
    }
}
set mq 0; set mso 0; set lines {}
set sf [open [file join $dir samples.txt] w]
puts $sf "# cycle kind spice_Q spice_SO model_Q model_SO v(Q) v(SO)"
foreach s $samples {
    lassign $s k t
    set vq [at $t $Vq]; set vs [at $t $Vso]
    set sq [logic $vq]; set ss [logic $vs]
    lassign [expr {[dict exists $model $k] ? [dict get $model $k] : {- -}}] hq hs
    set kind [dict get $kinds $k]
    puts $sf [format "%4d %-5s %s %s %s %s %.3f %.3f" $k $kind $sq $ss $hq $hs [expr {$vq eq "" ? -1 : $vq}] [expr {$vs eq "" ? -1 : $vs}]]
    if {$sq ne $hq || $sq eq "x" || $sq eq "-"} {
        incr mq; lappend lines [format "MISMATCH cycle %d (%s) Q: spice %s (%.3f V) model %s" $k $kind $sq [expr {$vq eq "" ? -1 : $vq}] $hq]
    }
    if {$ss ne $hs || $ss eq "x" || $ss eq "-"} {
        incr mso; lappend lines [format "MISMATCH cycle %d (%s) SO: spice %s (%.3f V) model %s" $k $kind $ss [expr {$vs eq "" ? -1 : $vs}] $hs]
    }
}
close $sf

# SPICE delays after each CLK rise whose output switched
set dl [dict create Q,r {} Q,f {} SO,r {} SO,f {}]
foreach tr $rises {
    foreach {pin vec} [list Q $Vq SO $Vso] {
        set c [cross $tr $vec]
        if {$c ne ""} { dict lappend dl $pin,[lindex $c 1] [expr {([lindex $c 0] - $tr) * 1e9}] }
    }
}
set dtext {}
foreach key {Q,r Q,f SO,r SO,f} {
    set l [dict get $dl $key]
    if {$l eq ""} { lappend dtext "$key none"; continue }
    set l [lsort -real $l]
    set sum 0.0; foreach x $l { set sum [expr {$sum + $x}] }
    lappend dtext [format "%s %d min %.3f mean %.3f max %.3f" $key [llength $l] [lindex $l 0] [expr {$sum / [llength $l]}] [lindex $l end]]
}

set mtext {}
if {$modelfile ne ""} {
    set f [open $modelfile]; set on 0
    while {[gets $f line] >= 0} {
        if {[regexp "^\\s*// $corner from (.*)" $line - src]} { set on 1; continue }
        if {$on && [regexp {specparam\s+tpd_clk_(q|so)_(r|f)\s*=\s*([0-9.]+);} $line - p e v]} {
            lappend mtext "[string toupper $p],$e $v"
        } elseif {$on && ![regexp {specparam} $line]} { break }
    }
    close $f
    if {$mtext ne ""} { set mtext "model delays (ns, from $src): [join $mtext {; }]" }
}

set summary "summary: corner $corner netlist $label cycles [llength $samples] model_samples [dict size $model] mismatches_Q $mq mismatches_SO $mso"
set f [open [file join $dir report.txt] w]
puts $f "# og_sdfso_4 Verilog model vs ngspice, corner $corner, netlist $label"
foreach l $lines { puts $f $l }
puts $f "spice delays (ns, CLK 50 % to output 50 %): [join $dtext {; }]"
if {$mtext ne ""} { puts $f $mtext }
puts $f $summary
close $f
foreach l [lrange $lines 0 9] { puts $l }
if {[llength $lines] > 10} { puts "... [expr {[llength $lines] - 10}] more in $dir/report.txt" }
puts "spice delays (ns): [join $dtext {; }]"
if {$mtext ne ""} { puts $mtext }
puts $summary
