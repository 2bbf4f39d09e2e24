# One ngspice session driven over a pipe: the deck (models included) is read once,
# then every simulation only alters sources and loads and runs another transient.
namespace eval ng {
    variable chan ""
    variable seq 0
    variable nsim 0
    variable nsteps 0
    variable log ""
    variable tick ""
}

# Start ngspice on DECK inside DIR (where the .spiceinit that pins one thread lives).
proc ng::start {dir deck {logfile ""}} {
    variable chan
    variable log
    # TERM=dumb: without it ngspice's line editor writes escape sequences into the output
    set ::env(TERM) dumb
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $dir
    set chan [open |[list stdbuf -oL ngspice -p $deck 2>@1] r+]
    cd $here
    fconfigure $chan -buffering line -translation lf
    if {$logfile ne ""} { set log [open $logfile w] }
    set out [ng::cmd {set numdgt=12}]
    foreach l $out {
        if {[regexp -nocase {error|cannot|not found|unknown subckt} $l]} {
            error "ngspice could not load $deck: $l"
        }
    }
}

# Send LINES (a list of commands); return ngspice's output lines up to a marker.
proc ng::cmd {lines} {
    variable chan
    variable seq
    variable log
    set mark "@@END[incr seq]"
    foreach l $lines { puts $chan $l }
    puts $chan "echo $mark"
    set out {}
    while {1} {
        if {[gets $chan l] < 0} {
            error "ngspice exited unexpectedly; last output:\n[join [lrange $out end-20 end] \n]"
        }
        if {$log ne ""} { puts $log $l }
        if {$l eq $mark} break
        lappend out $l
    }
    return $out
}

proc ng::stop {} {
    variable chan
    variable log
    if {$chan eq ""} return
    puts $chan quit
    catch {close $chan}
    set chan ""
    if {$log ne ""} { close $log; set log "" }
}

# Run one transient: ALTERS (list of alter commands), STOP and TMAX in seconds,
# MEASURES a list of {name meas-arguments}. Returns a dict name -> value (seconds,
# volts, ...); a measure that ngspice could not make is absent from the dict.
proc ng::tran {alters stop tmax measures} {
    variable nsim
    variable nsteps
    incr nsim
    set c $alters
    lappend c [format "tran %.6e %.9e 0 %.6e" $tmax [expr {$stop * 1.000001}] $tmax]
    foreach m $measures {
        lappend c "meas tran r_[lindex $m 0] [lindex $m 1]"
    }
    # prefixed names: a measure must not share its name with a node vector
    foreach m $measures { lappend c "print r_[lindex $m 0]" }
    # the time points the transient took (the benchmark's measure of its work)
    lappend c "print length(time)"
    lappend c "destroy all"
    set res [dict create]
    foreach l [ng::cmd $c] {
        if {[regexp {^r_(\w+) = (\S+)$} $l -> k v] && [string is double -strict $v]} {
            dict set res $k $v
        }
        if {[regexp {^length\(time\) = (\S+)$} $l -> v] && [string is double -strict $v]} {
            incr nsteps [expr {int(round($v))}]
        }
        if {[regexp {timestep too small|singular matrix|simulation\(s\) aborted} $l]} {
            error "ngspice: $l"
        }
    }
    return $res
}

# CPU seconds (user + system) used so far by the ngspice session and by this process,
# from /proc (Linux); the benchmark's measure of cost, never used for a result.
proc ng::cpu {} {
    variable chan
    variable tick
    if {$tick eq ""} { set tick [exec getconf CLK_TCK] }
    set t 0
    set pids [list [pid]]
    if {$chan ne ""} { lappend pids {*}[pid $chan] }
    foreach p $pids {
        if {[catch {open /proc/$p/stat} f]} continue
        set st [read $f]; close $f
        # fields after the command name in parentheses: utime and stime are 14 and 15
        set rest [lrange [string range $st [expr {[string last ")" $st] + 2}] end] 0 end]
        incr t [expr {[lindex $rest 11] + [lindex $rest 12]}]
    }
    return [expr {double($t) / $tick}]
}
