#!/usr/bin/env bash
# The Liberty reading helpers others call (char/liberty.tcl): on tests/cases/liberty/interp.lib,
# table values at index points, bilinear interpolation inside and linear extrapolation
# outside (exact on a plane), the right timing group by type, attributes; on the kit's hd
# Liberty, the partial read of one cell and its table at an index point.
set -eu
tclsh <<EOF2
source $OG_ROOT/char/liberty.tcl
source $OG_ROOT/common/rules.tcl
set bad 0
proc want {what got exp {tol 1e-12}} {
    if {abs(\$got - \$exp) > \$tol * max(1.0, abs(\$exp))} { puts "FAIL \$what: \$got, want \$exp"; set ::bad 1
    } else { puts "ok   \$what: \$got" }
}
set lib [lib::read $OG_ROOT/tests/cases/liberty/interp.lib]
set cell [lib::group \$lib cell c]
set t [lib::timing \$cell Y A combinational]
set plane [lib::table [lib::group \$t cell_rise]]
want "plane at an index point" [lib::interp \$plane 0.1 0.01] 1.50
foreach {x y} {0.05 0.005 0.5 0.05 0.01 0.1 2.0 0.2 0.001 0.0001} {
    want "plane at \$x \$y" [lib::interp \$plane \$x \$y] [expr {1 + 2 * \$x + 30 * \$y}]
}
set prod [lib::table [lib::group \$t cell_fall]]
# inside a cell of the grid the bilinear form of x*y is exact
want "product at 0.55 0.055" [lib::interp \$prod 0.55 0.055] [expr {0.55 * 0.055}]
want "product at 0.05 0.005" [lib::interp \$prod 0.05 0.005] [expr {0.05 * 0.005}]
set t3 [lib::timing \$cell Y A three_state_enable]
want "second timing group" [lib::interp [lib::table [lib::group \$t3 cell_rise]] 1.5 1.5] 7
want "attribute" [lib::attr \$cell area] 2.5
want "attribute default" [lib::attr \$cell nothing 9] 9
if {![catch {lib::attr \$cell nothing}]} { puts "FAIL: a missing attribute without default must be an error"; set bad 1 }
set k [og::kit]
set kl [lib::read \$k/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib sky130_fd_sc_hd__sdfxtp_4]
set kc [lib::group \$kl cell sky130_fd_sc_hd__sdfxtp_4]
set kt [lib::table [lib::group [lib::timing \$kc Q CLK rising_edge] cell_rise]]
want "kit sdfxtp_4 cell_rise at (0.0100, 0.0005)" [lib::interp \$kt 0.01 0.0005] 0.3092409
want "kit header threshold" [lib::attr \$kl slew_upper_threshold_pct_rise] 80
if {[llength [lib::groups \$kl cell]] != 1} { puts "FAIL: partial read gave [llength [lib::groups \$kl cell]] cells"; set bad 1 }
exit \$bad
EOF2
