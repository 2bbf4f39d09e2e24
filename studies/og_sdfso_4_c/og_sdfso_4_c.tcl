# og_sdfso_4_c -- PLACEMENT STUDY, not a finished cell (see NOTES.md).
# 13 sites, two rows, 40 devices of og_sdfso_4_c.spice placed with explicit coordinates; drawn here
# are the diffusions, gates, gap joins, the two full-height clock polys (X = ckb at 3.205, Y = ck at
# 4.065), the VGND/VPWR ties and the seb, mx and Q walls. No signal routing and no pins yet, so the
# cell does not pass LVS; it draws DRC-clean in both contexts of magic/drc.tcl (0 tapped, 0 array).
# Rows are drawn in row-local coordinates; og::row t mirrors the top row about y = 2.72.
# c::dconn: a diffusion contact column with a given number of contacts
namespace eval c {}
proc c::dconn {kind x y0 y1 n} {
    set c 0.17; set pitch 0.34
    set span [expr {($n - 1) * $pitch + $c}]
    set yb [expr {($y0 + $y1 - $span) / 2.0}]
    set type [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    for {set i 0} {$i < $n} {incr i} {
        set yc [expr {$yb + $i * $pitch}]
        og::paint_box $type [expr {$x - 0.085}] $yc [expr {$x + 0.085}] [expr {$yc + $c}]
    }
    og::paint_box locali [expr {$x - 0.085}] [expr {$yb - 0.08}] [expr {$x + 0.085}] [expr {$yb + $span + 0.08}]
}
og::begin og_sdfso_4_c 13
og::diff n 0.135 0.235 2.535 0.655
og::dcon n 0.26 0.235 0.655
og::gate n 0.475 0.235 0.655
og::dcon n 0.69 0.235 0.655
og::tie 0.69 0.445 0.0
og::gate n 0.905 0.235 0.655
og::gate n 1.335 0.235 0.655
og::dcon n 1.55 0.235 0.655
og::gate n 1.765 0.235 0.655
og::gate n 2.195 0.235 0.655
og::dcon n 2.41 0.235 0.655
og::tie 2.41 0.445 0.0
og::diff p 0.135 1.485 2.535 1.905
og::dcon p 0.26 1.485 1.905
og::gate p 0.475 1.485 1.905
og::dcon p 0.69 1.485 1.905
og::gate p 0.905 1.485 1.905
og::gate p 1.335 1.485 1.905
og::dcon p 1.55 1.485 1.905
og::gate p 1.765 1.485 1.905
og::gate p 2.195 1.485 1.905
og::dcon p 2.41 1.485 1.905
og::diff p 2.865 1.485 4.405 1.905
og::dcon p 2.99 1.485 1.905
og::gate p 3.205 1.485 1.905
og::gate p 3.635 1.485 1.905
og::dcon p 3.85 1.485 1.905
og::gate p 4.065 1.485 1.905
og::dcon p 4.28 1.485 1.905
og::diff n 2.865 0.235 4.835 0.655
og::dcon n 2.99 0.235 0.655
og::gate n 3.205 0.235 0.655
og::dcon n 3.42 0.235 0.655
og::gate n 3.635 0.235 0.655
og::gate n 4.065 0.235 0.655
og::dcon n 4.28 0.235 0.655
og::tie 4.28 0.445 0.0
og::gate n 4.495 0.235 0.655
og::dcon n 4.71 0.235 0.655
og::diff p 4.675 1.485 5.785 1.905
og::dcon p 4.8 1.485 1.905
og::gate p 5.015 1.485 1.905
og::dcon p 5.23 1.485 1.905
og::gate p 5.445 1.485 1.905
og::dcon p 5.66 1.485 1.905
og::diff n 5.105 0.235 5.785 0.655
og::dcon n 5.23 0.235 0.655
og::tie 5.23 0.445 0.0
og::gate n 5.445 0.235 0.655
og::dcon n 5.66 0.235 0.655
og::poly 0.475 0.655 0.475 1.485
og::poly 1.335 0.655 1.335 1.485
og::poly 1.765 0.655 1.765 1.485
og::poly 3.205 0.655 3.205 1.485
og::poly 3.635 0.655 3.635 1.485
og::poly 4.065 0.655 4.065 1.485
og::poly 5.445 0.655 5.445 1.485
og::li 0.69 1.695 0.69 2.595
og::mcon 0.69 2.595
og::li 2.41 1.695 2.41 2.595
og::mcon 2.41 2.595
og::li 2.99 1.695 2.99 2.595
og::mcon 2.99 2.595
og::li 5.23 1.695 5.23 2.595
og::mcon 5.23 2.595
og::li 0.26 0.445 0.26 1.695
og::li 1.55 0.445 1.55 1.695
og::poly 3.205 1.905 3.205 3.535
og::poly 4.065 1.905 4.065 3.535
og::row t
og::diff n 0.135 0.235 2.105 0.885
og::dcon n 0.26 0.235 0.885
og::tie 0.26 0.445 0.0
og::gate n 0.475 0.235 0.885
c::dconn n 0.69 0.235 0.885 1
og::gate n 0.905 0.235 0.885
og::dcon n 1.12 0.235 0.885
og::tie 1.12 0.445 0.0
og::gate n 1.335 0.235 0.885
c::dconn n 1.55 0.235 0.885 1
og::gate n 1.765 0.235 0.885
og::dcon n 1.98 0.235 0.885
og::tie 1.98 0.445 0.0
og::diff p 0.135 1.485 2.105 2.485
og::dcon p 0.26 1.485 2.485
og::dcon p 0.69 1.485 2.485
og::dcon p 1.12 1.485 2.485
og::dcon p 1.55 1.485 2.485
og::dcon p 1.98 1.485 2.485
og::gate p 0.475 1.485 2.485
og::poly 0.475 0.885 0.475 1.485
og::gate p 0.905 1.485 2.485
og::poly 0.905 0.885 0.905 1.485
og::gate p 1.335 1.485 2.485
og::poly 1.335 0.885 1.335 1.485
og::gate p 1.765 1.485 2.485
og::poly 1.765 0.885 1.765 1.485
og::diff p 1.855 1.485 2.595 1.905
og::gate p 2.255 1.485 1.905
og::dcon p 2.47 1.485 1.905
og::diff n 2.435 0.235 5.265 0.655
og::dcon n 2.56 0.235 0.655
og::gate n 2.775 0.235 0.655
og::dcon n 2.99 0.235 0.655
og::tie 2.99 0.445 0.0
og::gate n 3.205 0.235 0.655
og::gate n 3.635 0.235 0.655
og::dcon n 3.85 0.235 0.655
og::gate n 4.065 0.235 0.655
og::dcon n 4.28 0.235 0.655
og::gate n 4.495 0.235 0.655
og::dcon n 4.71 0.235 0.655
og::tie 4.71 0.445 0.0
og::gate n 4.925 0.235 0.655
og::dcon n 5.14 0.235 0.655
og::diff p 2.865 1.485 4.835 1.905
og::dcon p 2.99 1.485 1.905
og::gate p 3.205 1.485 1.905
og::dcon p 3.42 1.485 1.905
og::gate p 3.635 1.485 1.905
og::gate p 4.065 1.485 1.905
og::dcon p 4.28 1.485 1.905
og::gate p 4.495 1.485 1.905
og::dcon p 4.71 1.485 1.905
og::diff p 5.105 1.485 5.785 1.905
og::dcon p 5.23 1.485 1.905
og::gate p 5.445 1.485 1.905
og::dcon p 5.66 1.485 1.905
og::poly 3.205 0.655 3.205 1.485
og::poly 3.635 0.655 3.635 1.485
og::poly 4.065 0.655 4.065 1.485
og::poly 4.495 0.655 4.495 1.485
og::li 0.69 0.445 0.69 1.985
og::li 1.55 0.445 1.55 1.985
og::li 0.26 1.985 0.26 2.595
og::mcon 0.26 2.595
og::li 1.12 1.985 1.12 2.595
og::mcon 1.12 2.595
og::li 1.98 1.985 1.98 2.595
og::mcon 1.98 2.595
og::li 4.28 1.695 4.28 2.595
og::mcon 4.28 2.595
og::li 5.66 1.695 5.66 2.595
og::mcon 5.66 2.595
og::finish
