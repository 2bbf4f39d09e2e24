# Drawing procedures for OGLE cells in Magic. Every number of the template and every
# drawing rule comes from template.rules; a cell's own script only chooses placements.
# Coordinates are um from the cell's lower-left corner; Magic works on 0.005 um units.
source [file join [file dirname [info script]] .. common rules.tcl]

namespace eval og {
    variable cell ""
    variable width 0
    # row being drawn: 0 = bottom row as drawn; 1 = top row, drawn in the bottom row's
    # coordinates and mirrored about the cell's horizontal centre line
    variable mirror 0
}

proc og::u {um} { return [expr {int(round($um * 200.0))}] }

# Draw the following shapes in row 'b' (bottom) or 't' (top, mirrored).
proc og::row {which} {
    variable mirror [expr {$which eq "t"}]
}
proc og::my {y} {
    variable mirror
    if {$mirror} { return [expr {[r cell_height] - $y}] }
    return $y
}

proc og::paint_box {layer x0 y0 x1 y1} {
    set y0 [my $y0]
    set y1 [my $y1]
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}

proc og::erase_box {layer x0 y0 x1 y1} {
    set y0 [my $y0]
    set y1 [my $y1]
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    erase $layer
}

# A fresh cell, 'sites' sites wide, with its frame, rails, well and implant bands.
proc og::begin {name sites} {
    variable cell $name
    variable width [expr {$sites * [r site_width]}]
    variable mirror 0
    tech unlock scnmos
    tech unlock scpmoshvt
    snap internal
    # start from an empty cell, never from a .mag left by an earlier run
    file delete -force $name.mag
    load $name -force
    cellname filepath $name [pwd]
    set w $width
    set h [r cell_height]
    set rw [expr {[r rail_width] / 2.0}]
    set lw [expr {[r rail_li_width] / 2.0}]
    foreach {net y} [r rails] {
        paint_box metal1 0 [expr {$y - $rw}] $w [expr {$y + $rw}]
        if {$y == 0 || $y == $h} {
            # outer rails carry an li1 strip and a contact every site, as the hd rows do
            paint_box locali 0 [expr {$y - $lw}] $w [expr {$y + $lw}]
            for {set x [expr {[r site_width] / 2.0}]} {$x < $w} {set x [expr {$x + [r site_width]}]} {
                mcon $x $y
            }
        }
    }
    set o [r nwell_overhang]
    paint_box nwell -$o [r nwell_y0] [expr {$w + $o}] [r nwell_y1]
    property FIXED_BBOX 0 0 [u $w] [u $h]
    property LEFclass CORE
    property LEFsite [r site]
    property LEFsymmetry "X Y"
    # implant and threshold bands, full width so that they merge with the neighbours' bands
    property MASKHINTS_NSDM {*}[hint_band nsdm_lo] {*}[hint_band nsdm_hi]
    property MASKHINTS_PSDM {*}[hint_band psdm]
    property MASKHINTS_HVTP {*}[hint_band hvtp]
}

proc og::hint_band {name} {
    variable width
    lassign [r band_$name] y0 y1
    return "0 [u $y0] [u $width] [u $y1]"
}

# Diffusion strip of a row: kind n or p, from x0 to x1, y0 to y1.
proc og::diff {kind x0 y0 x1 y1} {
    paint_box [expr {$kind eq "n" ? "ndiff" : "pdiff"}] $x0 $y0 $x1 $y1
}

# Transistor gate at centre x over the diffusion y0..y1, poly end caps and extensions
# to ylo..yhi (the poly that leaves the diffusion).
proc og::gate {kind x y0 y1 {ylo ""} {yhi ""}} {
    set l [expr {[r fet_l] / 2.0}]
    set e [r poly_endcap]
    if {$ylo eq ""} { set ylo [expr {$y0 - $e}] }
    if {$yhi eq ""} { set yhi [expr {$y1 + $e}] }
    paint_box poly [expr {$x - $l}] $ylo [expr {$x + $l}] $y0
    paint_box poly [expr {$x - $l}] $y1 [expr {$x + $l}] $yhi
    paint_box [expr {$kind eq "n" ? "scnmos" : "scpmoshvt"}] [expr {$x - $l}] $y0 [expr {$x + $l}] $y1
}

# Poly wire of the minimum width along a path of points {x y x y ...} (Manhattan).
proc og::poly {args} { path poly [r poly_width] $args }
# li1 wire of the minimum width along a path of points.
proc og::li {args} { path locali [r li_width] $args }
proc og::path {layer w pts} {
    if {[llength $pts] == 1} { set pts [lindex $pts 0] }
    set h [expr {$w / 2.0}]
    foreach {xa ya} [lrange $pts 0 end-2] {xb yb} [lrange $pts 2 end] {
        if {$xb eq ""} break
        paint_box $layer [expr {min($xa,$xb) - $h}] [expr {min($ya,$yb) - $h}] \
                         [expr {max($xa,$xb) + $h}] [expr {max($ya,$yb) + $h}]
    }
}
proc og::libox {x0 y0 x1 y1} { paint_box locali $x0 $y0 $x1 $y1 }

# Column of diffusion contacts at centre x over diffusion y0..y1, with its li1 strap.
# 'lo' and 'hi' bound the strap (row-local) where it must stay clear of other li1,
# such as the li1 strip of an outer rail; contacts that do not fit are left out.
proc og::dcon {kind x y0 y1 {lo ""} {hi ""}} {
    set c [r licon_size]
    set h [expr {$c / 2.0}]
    set e [r licon_diff_enc1]
    set le [r li_licon_enc1]
    set pitch [expr {$c + [r licon_space]}]
    set cb [expr {$y0 + $e}]
    set ct [expr {$y1 - $e}]
    if {$lo ne "" && $cb < $lo + $le} { set cb [expr {$lo + $le}] }
    if {$hi ne "" && $ct > $hi - $le} { set ct [expr {$hi - $le}] }
    set n [expr {max(1, int(floor(($ct - $cb - $c) / $pitch + 1e-6)) + 1)}]
    set span [expr {($n - 1) * $pitch + $c}]
    set yb [expr {($cb + $ct - $span) / 2.0}]
    set type [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    for {set i 0} {$i < $n} {incr i} {
        set yc [expr {$yb + $i * $pitch}]
        paint_box $type [expr {$x - $h}] $yc [expr {$x + $h}] [expr {$yc + $c}]
    }
    paint_box locali [expr {$x - $h}] [expr {$yb - $le}] [expr {$x + $h}] [expr {$yb + $span + $le}]
}

# Poly contact centred at x y. 'pdir' (h or v) is the direction of the poly pad's
# longer enclosure, 'ldir' that of the li1 pad's; they are chosen apart so that a
# contact fits between its neighbours.
proc og::pcon {x y {pdir v} {ldir ""}} {
    if {$ldir eq ""} { set ldir $pdir }
    set h [expr {[r licon_size] / 2.0}]
    set pe [r licon_poly_enc]
    set pe1 [r licon_poly_enc1]
    set le [r li_licon_enc1]
    if {$pdir eq "v"} {
        paint_box poly [expr {$x - $h - $pe}] [expr {$y - $h - $pe1}] [expr {$x + $h + $pe}] [expr {$y + $h + $pe1}]
    } else {
        paint_box poly [expr {$x - $h - $pe1}] [expr {$y - $h - $pe}] [expr {$x + $h + $pe1}] [expr {$y + $h + $pe}]
    }
    if {$ldir eq "v"} {
        paint_box locali [expr {$x - $h}] [expr {$y - $h - $le}] [expr {$x + $h}] [expr {$y + $h + $le}]
    } else {
        paint_box locali [expr {$x - $h - $le}] [expr {$y - $h}] [expr {$x + $h + $le}] [expr {$y + $h}]
    }
    paint_box polycont [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# li1 to met1 contact centred at x y (on a rail).
proc og::mcon {x y} {
    set h [expr {[r mcon_size] / 2.0}]
    paint_box viali [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# met1 wire of the minimum width along a path of points.
proc og::m1 {args} { path metal1 [r m1_width] $args }

# li1-to-met1 contact at x y with the li1 and met1 pads it needs; 'dir' h or v is
# the direction of the met1 pad's longer enclosure.
proc og::via {x y {dir h}} {
    set h [expr {[r mcon_size] / 2.0}]
    set e [r m1_mcon_enc]
    set e1 [r m1_mcon_enc1]
    if {$dir eq "h"} { set ex $e1; set ey $e } else { set ex $e; set ey $e1 }
    paint_box metal1 [expr {$x - $h - $ex}] [expr {$y - $h - $ey}] [expr {$x + $h + $ex}] [expr {$y + $h + $ey}]
    paint_box locali [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    mcon $x $y
}

# Tie an li1 strap at x to the rail at rail_y: a strip from y_from to the rail. The
# centre rail has no li1 strip of its own, so the strap ends in a contact there, set
# off toward its own row so that the two rows' straps never face each other across
# the centre line.
proc og::tie {x y_from rail_y} {
    set h [expr {[r li_width] / 2.0}]
    if {$rail_y != 0 && $rail_y != [r cell_height]} {
        set yc [expr {$rail_y - [r rail_mcon_offset]}]
        paint_box locali [expr {$x - $h}] $y_from [expr {$x + $h}] [expr {$yc + [r mcon_size] / 2.0}]
        mcon $x $yc
    } else {
        paint_box locali [expr {$x - $h}] $y_from [expr {$x + $h}] $rail_y
    }
}

# A port: label 'name' on li1 (or metal1 for rails) over the box, made a port.
proc og::pin {name layer x0 y0 x1 y1 class use idx} {
    set y0 [my $y0]
    set y1 [my $y1]
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    magic::label $name c $layer
    port make $idx
    port class $class
    port use $use
}

# A name for an internal net (not a port), at x y on 'layer'.
proc og::netlabel {name layer x y} {
    set y [my $y]
    box values [u $x] [u $y] [u $x] [u $y]
    magic::label $name c $layer
}

proc og::finish {} {
    variable cell
    select top cell
    save $cell
}
