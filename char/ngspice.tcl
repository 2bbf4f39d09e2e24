# One ngspice session driven over a pipe: the deck (models included) is read once,
# then every simulation only alters sources and loads and runs another transient.
namespace eval ng {
    variable chan ""
    variable seq 0
    variable nsim 0
    variable log ""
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
    incr nsim
    set c $alters
    lappend c [format "tran %.6e %.9e 0 %.6e" $tmax [expr {$stop * 1.000001}] $tmax]
    foreach m $measures {
        lappend c "meas tran r_[lindex $m 0] [lindex $m 1]"
    }
    # prefixed names: a measure must not share its name with a node vector
    foreach m $measures { lappend c "print r_[lindex $m 0]" }
    lappend c "destroy all"
    set res [dict create]
    foreach l [ng::cmd $c] {
        if {[regexp {^r_(\w+) = (\S+)$} $l -> k v] && [string is double -strict $v]} {
            dict set res $k $v
        }
        if {[regexp {timestep too small|singular matrix|simulation\(s\) aborted} $l]} {
            error "ngspice: $l"
        }
    }
    return $res
}
