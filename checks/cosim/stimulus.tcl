# Seeded random stimulus for the Verilog/SPICE co-simulation of og_sdfso_4.
# Writes DIR/stim.txt (one line a cycle: kind, inputs, the state expected after it) and
# DIR/events.txt (time-ordered input changes and sample points, in ps), which both
# simulators read. Cycle kinds: cap (SE=0, CLK pulse), shift (SE=1, CLK pulse),
# holdl (CLK low all cycle while D, SI, SE move three times), holdh (CLK kept high from
# the previous rise while the inputs move). Refuses a sequence short of the coverage
# rules of checks/cosim/cosim.rules.
# Usage: tclsh checks/cosim/stimulus.tcl DIR [RULES]   (RULES: overrides of cosim.rules, for tests)
source [file join [file dirname [info script]] .. .. common rules.tcl]
og::read_rules [file join [file dirname [info script]] cosim.rules]
lassign $argv dir over
if {$over ne ""} { og::read_rules $over }
file mkdir $dir

set seed [og::r cosim_seed]
set ncyc [og::r cosim_cycles]
set T    [expr {round([og::r cosim_period] * 1000)}]
set rise [expr {round([og::r cosim_rise_at] * $T)}]
set fall [expr {round([og::r cosim_fall_at] * $T)}]
set samp [expr {$rise + round([og::r cosim_sample_after] * 1000)}]
if {$samp >= $fall || $samp >= $T} { error "sample point must fall inside the clock high phase" }

# Park-Miller minimal standard generator: the same numbers on every machine and Tcl
set rng $seed
proc rnd {n} {
    global rng
    set rng [expr {($rng * 16807) % 2147483647}]
    return [expr {$rng % $n}]
}
proc bit {} { rnd 2 }

set p_shift [og::r cosim_pct_shift]
set p_holdl [og::r cosim_pct_holdl]
set p_holdh [og::r cosim_pct_holdh]
set kinds {}
for {set k 0} {$k < $ncyc} {incr k} {
    set r [rnd 100]
    if {$k == 0} { set kind cap
    } elseif {$r < $p_shift} { set kind shift
    } elseif {$r < $p_shift + $p_holdl} { set kind holdl
    } elseif {$r < $p_shift + $p_holdl + $p_holdh} {
        set kind [expr {[lindex $kinds end] eq "holdl" ? "holdl" : "holdh"}]
    } else { set kind cap }
    lappend kinds $kind
}

# cycle k occupies [(k+1)T, (k+2)T): one idle period first, so every change has a ramp
set ev {}
set cur [dict create CLK 0 D 0 SI 0 SE 0]
proc put {t sig v} {
    global ev cur
    if {[dict get $cur $sig] != $v} { lappend ev [list $t $sig $v]; dict set cur $sig $v }
}
set state x
set count [dict create cap 0 shift 0 holdl 0 holdh 0]
set diff 0; set toggles 0
set st [open [file join $dir stim.txt] w]
puts $st "# og_sdfso_4 co-simulation stimulus: seed $seed, $ncyc cycles of $T ps"
puts $st "# cycle kind D SI SE (at cycle start; hold cycles list their three moves) state_after"
for {set k 0} {$k < $ncyc} {incr k} {
    set t0 [expr {($k + 1) * $T}]
    set kind [lindex $kinds $k]
    set next [lindex $kinds [expr {$k + 1}]]
    dict incr count $kind
    set moves {}
    switch $kind {
        cap - shift {
            set d [bit]; set si [bit]; set se [expr {$kind eq "shift"}]
            put $t0 D $d; put $t0 SI $si; put $t0 SE $se
            lappend moves "$d $si $se"
            put [expr {$t0 + $rise}] CLK 1
            if {$next ne "holdh"} { put [expr {$t0 + $fall}] CLK 0 }
            if {$d != $si} { incr diff }
            set new [expr {$se ? $si : $d}]
            if {$state ne "x" && $new != $state} { incr toggles }
            set state $new
        }
        holdl - holdh {
            foreach at [list 0 [expr {$T / 4}] [expr {$T / 2}]] {
                set d [bit]; set si [bit]; set se [bit]
                put [expr {$t0 + $at}] D $d; put [expr {$t0 + $at}] SI $si; put [expr {$t0 + $at}] SE $se
                lappend moves "$d $si $se"
            }
            if {$kind eq "holdh" && $next ne "holdh"} { put [expr {$t0 + $fall}] CLK 0 }
        }
    }
    lappend ev [list [expr {$t0 + $samp}] sample $k]
    puts $st [format "%4d %-5s %s %s" $k $kind [join $moves " | "] $state]
}
set tend [expr {($ncyc + 1) * $T}]
put $tend CLK 0
puts $st "# counts: [dict get $count cap] cap, [dict get $count shift] shift, [dict get $count holdl] holdl, [dict get $count holdh] holdh; $diff clocked cycles with D != SI; $toggles state toggles"
close $st

set ev [lsort -integer -index 0 $ev]
set f [open [file join $dir events.txt] w]
puts $f "# time_ps signal value   (signal 'sample': value is the cycle number); end $tend"
foreach e $ev { puts $f [join $e " "] }
puts $f "$tend end 0"
close $f

set bad {}
if {$ncyc < [og::r cosim_min_cycles]} { lappend bad "only $ncyc cycles" }
foreach k {cap shift holdl holdh} {
    if {[dict get $count $k] < [og::r cosim_min_kind]} { lappend bad "only [dict get $count $k] $k cycles" }
}
if {$diff < [og::r cosim_min_diff]} { lappend bad "only $diff clocked cycles with D != SI" }
if {$toggles < [og::r cosim_min_toggles]} { lappend bad "only $toggles state toggles" }
puts "stimulus: $ncyc cycles: [dict get $count cap] cap, [dict get $count shift] shift, [dict get $count holdl] holdl, [dict get $count holdh] holdh; $diff with D != SI; $toggles toggles"
if {$bad ne ""} { puts stderr "stimulus refused: [join $bad {; }]"; exit 1 }
