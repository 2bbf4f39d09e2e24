# Liberty reading helpers, for any Tcl script (tclsh, OpenSTA, OpenROAD).
#
#   source char/liberty.tcl
#   set kit [lib::read $path {sky130_fd_sc_hd__sdfxtp_4}]   ;# header + named cells only
#   set lib [lib::read $path]                                ;# whole file
#   set cell [lib::group $kit cell sky130_fd_sc_hd__sdfxtp_4]
#   set t [lib::timing $cell Q CLK rising_edge]              ;# timing group
#   set tab [lib::table [lib::group $t cell_rise]]           ;# dict index_1 index_2 values
#   lib::interp $tab 0.05 0.01                                ;# bilinear, extrapolates
#
# A group is a list {group TYPE ARGS BODY}; BODY is a list of items, each a group,
# {attr NAME VALUE} (simple attribute "name : value;") or {cattr NAME ARGS}
# (complex attribute "name(a, b);"). Strings keep no quotes; numbers stay text,
# exactly as written, so index values can be copied byte for byte.
namespace eval lib {}

# Read a Liberty file. With CELLS, only the library header and those cells are
# parsed (the kit's files are 10-20 MB; a full parse in Tcl takes minutes).
proc lib::read {path {cells {}}} {
    set f [open $path]; set text [::read $f]; close $f
    if {![llength $cells]} { return [lib::parse $text] }
    set first [regexp -inline -indices {\n\s*cell\s*\(} $text]
    if {$first eq ""} { return [lib::parse $text] }
    set head [string range $text 0 [lindex $first 0 0]]
    set body {}
    foreach c $cells {
        if {![regexp -indices "\n\\s*cell\\s*\\(\\s*\"?[lib::re_quote $c]\"?\\s*\\)" $text m]} {
            error "liberty: no cell '$c' in $path"
        }
        append body [string range $text [lindex $m 0] [lib::group_end $text [lindex $m 1]]] \n
    }
    return [lib::parse "$head$body\}\n"]
}

proc lib::re_quote {s} { regsub -all {[][\\.*+?(){}|^$]} $s {\\&} }

# index of the '}' closing the first '{' after position START
proc lib::group_end {text start} {
    set open [string first "\{" $text $start]
    set depth 0
    set n [string length $text]
    for {set i $open} {$i < $n} {incr i} {
        set i [lindex [regexp -inline -indices -start $i {[{}"]|/\*} $text] 0 0]
        if {$i eq ""} break
        switch -- [string index $text $i] {
            "\{" { incr depth }
            "\}" { if {[incr depth -1] == 0} { return $i } }
            "\"" { set i [string first "\"" $text [expr {$i + 1}]]
                    if {$i < 0} { error "liberty: unterminated string (file cut?)" } }
            "/"  { set e [string first "*/" $text $i]
                    if {$e < 0} { error "liberty: unterminated comment (file cut?)" }
                    set i [expr {$e + 1}] }
        }
    }
    error "liberty: unbalanced braces"
}

# tokens: {s TEXT} string, {w TEXT} word or number, {p C} punctuation
proc lib::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\r?\n} $text " " text
    set toks {}
    foreach {all s w p} [regexp -all -inline {"([^"]*)"|([^\s(){}:;,"]+)|([(){}:;,])} $text] {
        if {$s ne "" || [string index $all 0] eq "\""} { lappend toks [list s $s]
        } elseif {$w ne ""} { lappend toks [list w $w]
        } else { lappend toks [list p $p] }
    }
    return $toks
}

proc lib::parse {text} {
    set toks [lib::tokens $text]
    set i 0
    set top [lib::parse_items $toks i]
    if {[llength $top] != 1} { error "liberty: expected one library group" }
    return [lindex $top 0]
}

# A cut file must stop the parse with an error: every loop below is bounded by the token
# count, and a group or argument list still open at the end is an error.
proc lib::parse_items {toks iv {nested 0}} {
    upvar $iv i
    set items {}
    set n [llength $toks]
    while {$i < $n} {
        lassign [lindex $toks $i] k v
        if {$k eq "p" && $v eq "\}"} { incr i; return $items }
        if {$k eq "p" && $v eq ";"} { incr i; continue }
        set name $v; incr i
        lassign [lindex $toks $i] k v
        if {$k eq "p" && $v eq ":"} {
            incr i
            set val [lindex $toks $i 1]; incr i
            # an unquoted expression such as "a + b" runs up to the ';'
            while {$i < $n && [lindex $toks $i 1] ne ";" && [lindex $toks $i 0] ne "p"} {
                append val " " [lindex $toks $i 1]; incr i
            }
            lappend items [list attr $name $val]
        } elseif {$k eq "p" && $v eq "("} {
            incr i
            set args {}
            while {$i < $n && ([lindex $toks $i 1] ne ")" || [lindex $toks $i 0] ne "p")} {
                if {[lindex $toks $i 0] ne "p"} { lappend args [lindex $toks $i 1] }
                incr i
            }
            if {$i >= $n} { error "liberty: '$name (' not closed (file cut?)" }
            incr i
            if {[lindex $toks $i 0] eq "p" && [lindex $toks $i 1] eq "\{"} {
                incr i
                lappend items [list group $name $args [lib::parse_items $toks i 1]]
            } else {
                lappend items [list cattr $name $args]
            }
        } else {
            error "liberty: unexpected token after '$name': $v"
        }
    }
    if {$nested} { error "liberty: file ends inside a group (unbalanced braces; file cut?)" }
    return $items
}

# --- queries ----------------------------------------------------------------
proc lib::body {g} { lindex $g 3 }
proc lib::args {g} { lindex $g 2 }

# all child groups of TYPE (and first argument NAME, if given)
proc lib::groups {g type {name *}} {
    set out {}
    foreach it [lindex $g 3] {
        if {[lindex $it 0] eq "group" && [lindex $it 1] eq $type
            && ($name eq "*" || [lindex $it 2 0] eq $name)} { lappend out $it }
    }
    return $out
}

# the one child group of TYPE (NAME); an error when there is none
proc lib::group {g type {name *}} {
    set l [lib::groups $g $type $name]
    if {![llength $l]} { error "liberty: no $type ($name) in [lindex $g 1] ([lindex $g 2])" }
    return [lindex $l 0]
}

# simple attribute value; DEFAULT if given and absent, else an error
proc lib::attr {g name args} {
    foreach it [lindex $g 3] {
        if {[lindex $it 0] eq "attr" && [lindex $it 1] eq $name} { return [lindex $it 2] }
    }
    if {[llength $args]} { return [lindex $args 0] }
    error "liberty: no attribute $name in [lindex $g 1] ([lindex $g 2])"
}

# complex attribute arguments (e.g. index_1, values, capacitive_load_unit)
proc lib::cattr {g name args} {
    foreach it [lindex $g 3] {
        if {[lindex $it 0] eq "cattr" && [lindex $it 1] eq $name} { return [lindex $it 2] }
    }
    if {[llength $args]} { return [lindex $args 0] }
    error "liberty: no $name in [lindex $g 1] ([lindex $g 2])"
}

# "0.01, 0.02" -> {0.01 0.02} (kept as written)
proc lib::numlist {s} {
    set out {}
    foreach x [split $s ,] { set x [string trim $x]; if {$x ne ""} { lappend out $x } }
    return $out
}

# table group -> dict index_1 {..} index_2 {..} values {{row} ..} (rows along index_1)
proc lib::table {g} {
    set d [dict create index_1 {} index_2 {} values {}]
    foreach k {index_1 index_2} {
        set a [lib::cattr $g $k {}]
        if {[llength $a]} { dict set d $k [lib::numlist [lindex $a 0]] }
    }
    set rows {}
    foreach r [lib::cattr $g values] { lappend rows [lib::numlist $r] }
    dict set d values $rows
    return $d
}

# the timing group of PIN related to RELATED with TIMING_TYPE
proc lib::timing {cell pin related type} {
    foreach t [lib::groups [lib::group $cell pin $pin] timing] {
        if {[lib::attr $t related_pin ""] eq $related && [lib::attr $t timing_type ""] eq $type} {
            return $t
        }
    }
    error "liberty: no $type timing of $pin from $related in [lindex $cell 2]"
}

# the internal_power group of PIN (related to RELATED, or none)
proc lib::power {cell pin {related ""}} {
    foreach p [lib::groups [lib::group $cell pin $pin] internal_power] {
        if {[lib::attr $p related_pin ""] eq $related} { return $p }
    }
    error "liberty: no internal_power of $pin ($related) in [lindex $cell 2]"
}

# --- interpolation ------------------------------------------------------------
# segment of a sorted axis for X: index i with x in [a(i), a(i+1)], clamped so that
# values outside the axis extrapolate linearly, as STA tools do
proc lib::seg {axis x} {
    set n [llength $axis]
    if {$n < 2} { return 0 }
    for {set i 0} {$i < $n - 2} {incr i} {
        if {$x < [lindex $axis [expr {$i + 1}]]} break
    }
    return $i
}

# value of a 1-D or 2-D table at X (index_1) and Y (index_2)
proc lib::interp {tab x {y ""}} {
    set a1 [dict get $tab index_1]; set a2 [dict get $tab index_2]
    set v [dict get $tab values]
    if {![llength $a2] || [llength [lindex $v 0]] == 1 && [llength $v] > 1} {
        # 1-D: one row (values along index_1) or one column
        set row [expr {[llength $v] == 1 ? [lindex $v 0] : [lmap r $v {lindex $r 0}]}]
        return [lib::lin $a1 $row $x]
    }
    if {[llength $a1] == 1} { return [lib::lin $a2 [lindex $v 0] $y] }
    set i [lib::seg $a1 $x]
    set x0 [lindex $a1 $i]; set x1 [lindex $a1 [expr {$i + 1}]]
    set f0 [lib::lin $a2 [lindex $v $i] $y]
    set f1 [lib::lin $a2 [lindex $v [expr {$i + 1}]] $y]
    return [expr {$f0 + ($f1 - $f0) * ($x - $x0) / double($x1 - $x0)}]
}

proc lib::lin {axis vals x} {
    if {[llength $axis] == 1} { return [lindex $vals 0] }
    set i [lib::seg $axis $x]
    set x0 [lindex $axis $i]; set x1 [lindex $axis [expr {$i + 1}]]
    set y0 [lindex $vals $i]; set y1 [lindex $vals [expr {$i + 1}]]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}
