# Timing checks of the og_sdfso_4 model firing in Icarus: each case of CASES moves one
# pin 1 ps inside or outside a setup, hold or pulse-width limit of CORNER (read from the
# model's generated specparams) and says whether Q must turn X. Compiles viol_tb.v with
# the model (the test of a model without its checks passes a damaged copy as MODEL).
# Prints one line a case and "violation cases: N run W wrong"; exits 1 if any is wrong.
# Usage: tclsh checks/cosim/violation.tcl MODEL CORNER CASES DIR
set here [file dirname [info script]]
lassign $argv model corner cases dir
file mkdir $dir

# specparams of the corner: the lines after "// <corner> from"
set f [open $model]; set lines [split [read $f] \n]; close $f
set sp {}
set on 0
foreach l $lines {
    if {[regexp "^\\s*// $corner from" $l]} { set on 1; continue }
    if {$on && [regexp {^\s*specparam\s+(\w+)\s*=\s*(-?[0-9.]+);} $l - n v]} { dict set sp $n $v; continue }
    if {$on} break
}
if {[dict size $sp] == 0} { puts stderr "no specparams of $corner in $model"; exit 2 }
proc ps {name} { expr {round([dict get $::sp $name] * 1000)} }

set vvp [file join $dir viol_tb_$corner.vvp]
if {[catch {exec iverilog -gspecify -DOGLE_CORNER_$corner -o $vvp [file join $here viol_tb.v] $model 2>@1} msg]} {
    if {![file exists $vvp]} { puts stderr $msg; exit 2 }
}
set run 0; set wrong 0
set f [open $cases]
while {[gets $f line] >= 0} {
    if {[string index [string trim $line] 0] in {"#" ""}} continue
    lassign $line check pin edge side expect
    set p [string tolower $pin]
    switch $check {
        setup { set lim [ps tsu_${p}_$edge]; set at [expr {$side eq "inside" ? -$lim + 1 : -$lim - 1}] }
        hold  { set lim [ps th_${p}_$edge];  set at [expr {$side eq "inside" ? $lim - 1 : $lim + 1}] }
        width {
            set lim [ps tw_clk_[expr {$edge eq "h" ? "hi" : "lo"}]]
            set at [expr {$side eq "inside" ? $lim - 1 : $lim + 1}]
        }
        default { puts stderr "bad case: $line"; exit 2 }
    }
    if {$check ne "width" && [ps tsu_${p}_$edge] + [ps th_${p}_$edge] <= 1} {
        puts stderr "case $line: setup + hold window of $pin is empty"; exit 2
    }
    set out [exec vvp -n $vvp +pin=$pin +edge=$edge +at=$at]
    if {![regexp {result (\S) (\S)} $out - q so]} { puts stderr $out; exit 2 }
    set fired [regexp {violation} $out]
    # X: Q and SO unknown and a violation message; ok: known outputs and no message, and a
    # setup met by 1 ps must have stored the new value
    set new [expr {$edge eq "f" ? 0 : 1}]
    if {$expect eq "X"} {
        set good [expr {$q eq "x" && $so eq "x" && $fired}]
    } else {
        set good [expr {$q in {0 1} && $so eq $q && !$fired && ($check ne "setup" || $q == $new)}]
    }
    incr run
    if {!$good} { incr wrong }
    puts [format "%-5s %-3s %s %-7s at %6d ps (limit %5d ps): Q=%s SO=%s%s  want %-2s %s" $check $pin $edge $side $at $lim \
        $q $so [expr {$fired ? " (violation reported)" : ""}] $expect [expr {$good ? "ok" : "WRONG"}]]
}
close $f
puts "violation cases: $corner: $run run $wrong wrong"
exit [expr {$wrong > 0}]
