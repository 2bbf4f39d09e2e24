# Cell width for the Liberty area; og::r (common/rules.tcl) and cells::get must be loaded.
# Width (um): the layout's FIXED_BBOX, else a LEF SIZE, else the template's site budget.
proc cell_width {c} {
    set mag [file join $og::root cells $c $c.mag]
    if {[file exists $mag]} {
        set f [open $mag]; set t [read $f]; close $f
        set a 1; set b 1
        regexp {\nmagscale (\d+) (\d+)} $t -> a b
        if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $t -> x0 y0 x1 y1]} {
            return [expr {($x1 - $x0) * 0.01 * $a / $b}]
        }
    }
    foreach lef [lsort [glob -nocomplain [file join $og::root lef *.lef]]] {
        set f [open $lef]; set t [read $f]; close $f
        if {[regexp "MACRO $c\\s.*?SIZE (\[0-9.\]+) BY" $t -> w]} { return $w }
    }
    return [expr {[og::r [cells::get $c max_sites]] * [og::r site_width]}]
}
