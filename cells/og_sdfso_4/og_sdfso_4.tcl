# og_sdfso_4 drawing script, v1: 13 sites, double height. Every placement below is chosen
# by hand; rule-derived offsets come from template.rules through the names set at the top.
# Bottom row: [seb] SEi [GV] X - D [mx] Y - SI [GV] C2 [ck] | [mx'] T1 [m1] F1c - F1d [GV] M2 [m2]
# Top row:    [SO] SO [GV] Q1 [Q] Q2 [GV] Q3 [Q] Q4 [GV] S2a [s2] S2b [GV] F2d - F2c [s1] T2 [m2] | [ckb] C1 [GV]
# ([x] a contact column on net x, GV a column tied to VGND and VPWR, '-' a series node
# without contact, '|' a break between diffusions.) The latch cores are stacked: column xa
# holds T1 (bottom, n ckb / p ck) and F2c (top, n ckb / p ck); column xb holds F1c (bottom,
# n ck / p ckb) and T2 (top, n ck / p ckb). The p parts of each column are one poly through
# the centre band (ck at xa, ckb at xb). met1 is left in four short links (the mux output's
# two halves across C2's ck column, and one clock stub in each latch): see DESIGN.md.
og::begin og_sdfso_4 13
set W [expr {13 * [og::r site_width]}]
set H [og::r cell_height]
# offsets from the rule table: contact half size, li pad half length, poly half width,
# diffusion past a contact centre, diffusion past a gate centre
set ch [expr {[og::r licon_size] / 2.0}]
set lh [expr {$ch + [og::r li_licon_enc1]}]
set ph [expr {[og::r poly_width] / 2.0}]
set ce [expr {$ch + [og::r licon_diff_enc]}]
set ge [expr {$ph + [og::r diff_poly_ext]}]

# ---------------- local helpers (row-local um) ----------------
proc lb {x0 y0 x1 y1} { og::paint_box locali $x0 $y0 $x1 $y1 }
proc pb {x0 y0 x1 y1} { og::paint_box poly $x0 $y0 $x1 $y1 }
proc ln {args} { og::li {*}$args }
# diffusion contact at (x,yc) with an li pad: h (0.33 wide) or v (0.33 tall)
proc dc {kind x yc {dir h}} {
    global ch lh
    set t [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    og::paint_box $t [expr {$x-$ch}] [expr {$yc-$ch}] [expr {$x+$ch}] [expr {$yc+$ch}]
    if {$dir eq "h"} { lb [expr {$x-$lh}] [expr {$yc-$ch}] [expr {$x+$lh}] [expr {$yc+$ch}] } \
    else { lb [expr {$x-$ch}] [expr {$yc-$lh}] [expr {$x+$ch}] [expr {$yc+$lh}] }
}
# VGND tie: n contact low in the strip, li strap down to the outer rail
proc gtie {x} {
    global ch
    dc n $x 0.38 v ; lb [expr {$x-$ch}] 0.0 [expr {$x+$ch}] 0.38
}
# VPWR tie: p contact high in the strip, li strap up to the centre rail contact
proc vtie {x} { dc p $x 2.34 v ; og::tie $x 2.34 [og::r row_height] }
# VPWR tie with a column of contacts over the p strip from yb up (a second contact halves
# the tie's resistance, which sets more of CLK->Q and setup than the clock wiring), li from lo up
proc vtien {x yb lo} { global pt ; og::dcon p $x $yb $pt $lo ; og::tie $x 2.34 [og::r row_height] }
proc cn {x yb yt} { og::dcon n $x $yb $yt 0.255 }
proc cp {x yb yt} { og::dcon p $x $yb $yt }
proc gate {kind x y0 y1 {ylo ""} {yhi ""}} { og::gate $kind $x $y0 $y1 $ylo $yhi }
proc fet2 {x nb nt pb_ pt} { gate n $x $nb $nt ; gate p $x $pb_ $pt ; og::poly $x $nt $x $pb_ }

set nb 0.235 ; set pt 2.485
set xa 4.055 ; set xb [expr {$xa + 0.475}]

# ==================================================================================
# TOP ROW (row-local, mirrored): slave latch, S2, SO, Q, C1
# ==================================================================================
og::row t
set t_sow 0.26 ; set t_so 0.475 ; set t_g1 0.69
set t_q1 0.95 ; set t_qa 1.165 ; set t_q2 1.38 ; set t_g2 1.595 ; set t_q3 1.81 ; set t_qb 2.025
set t_q4 2.24 ; set t_g3 2.455 ; set t_s2a 2.67 ; set t_s2 2.885 ; set t_s2b 3.10 ; set t_g4 3.315
set t_f2d 3.59 ; set t_s1 [expr {$xa+0.215}] ; set t_m2 [expr {$xb+0.215}]
set t_bp [expr {$t_m2+0.34}] ; set t_ckb [expr {$t_bp+0.205}] ; set t_c1 [expr {$t_ckb+0.215}] ; set t_g5 [expr {$t_c1+0.215}]

# --- diffusion (n from 0.235, p up to 2.485) ---
og::diff n 0.135 $nb [expr {$t_so+0.15}] 0.655
og::diff n [expr {$t_so+0.15}] $nb [expr {$t_f2d-0.15}] 0.885
og::diff n [expr {$t_s2b+0.15}] $nb [expr {$t_m2+$ce}] 0.655
og::diff p 0.135 2.065 [expr {$t_so+0.15}] $pt
og::diff p [expr {$t_so+0.15}] 1.485 [expr {$t_f2d-0.15}] $pt
og::diff p [expr {$t_s2b+0.15}] 2.065 [expr {$t_s1+$ce}] $pt
og::diff p [expr {$xa+0.15}] 1.89 [expr {$t_m2+$ce}] $pt
og::diff n [expr {$t_ckb-$ce}] $nb [expr {$t_g5+$ce}] 0.695
og::diff p [expr {$t_ckb-$ce}] 1.845 [expr {$t_g5+$ce}] $pt

# --- SO (pin wall), ties ---
cn $t_sow $nb 0.655 ; cp $t_sow 2.065 $pt
lb 0.145 0.30 0.345 2.42
foreach x [list $t_g1 $t_g2 $t_g3 $t_g4 $t_g5] { gtie $x ; if {$x != $t_g2 && $x != $t_g3 && $x != $t_g4} { vtie $x } }
vtien $t_g4 1.485 1.835
vtien $t_g2 1.485 1.835
vtien $t_g3 1.485 1.755
# --- Q walls; the right one jogs left around the comb contact; the Q pin bar on y 1.19 ---
cn $t_qa $nb 0.885 ; cp $t_qa 1.485 $pt ; ln $t_qa 0.8 $t_qa 1.6
dc n $t_qb 0.42 v ; cp $t_qb 1.825 $pt
ln $t_qb 0.42 $t_qb 0.74 1.90 0.74 1.90 1.58 $t_qb 1.58 $t_qb 1.90
lb 1.06 1.105 1.985 1.275
# --- gates: SO, Q1..Q4 and the comb (s2) with its contact next to Q4 ---
fet2 $t_so $nb 0.655 2.065 $pt
foreach g [list $t_q1 $t_q2 $t_q3 $t_q4] { fet2 $g $nb 0.885 1.485 $pt }
pb [expr {$t_so-$ph}] 1.085 [expr {$t_q4+$ph}] 1.235
og::pcon $t_q4 1.16 v v
# --- S2 two fingers (gate s1): poly bridge under the s2 wall, contact on S2b (0.01 left) ---
fet2 $t_s2a $nb 0.885 1.485 $pt
fet2 $t_s2b $nb 0.885 1.485 $pt
pb $t_s2a 1.085 $t_s2b 1.235
og::pcon [expr {$t_s2b-0.01}] 1.16 v h
# --- s2 wall: n contact low, jog left over S2a, li to the comb contact; track to F2d ---
dc n $t_s2 0.42 v ; og::dcon p $t_s2 1.485 $pt 1.415
ln $t_s2 0.42 $t_s2 0.80 2.67 0.80 2.67 1.50 $t_s2 1.50 $t_s2 1.90
lb [expr {$t_q4-$ch}] 1.075 2.755 1.245
lb 2.67 0.715 [expr {$t_f2d-0.015+$ch}] 0.885
# --- F2d (s2): contact at 1.16 (0.005 left), the s2 track rises into it ---
fet2 $t_f2d $nb 0.655 2.065 $pt
og::pcon [expr {$t_f2d-0.02}] 1.16 v v
lb [expr {$t_f2d-0.105}] 0.715 [expr {$t_f2d+0.065}] 1.16
# --- F2c (xa): n part (ckb) has its own contact low; p part (ck) comes down into the ck diagonal
gate n $xa $nb 0.655 "" 0.80
og::pcon $xa 0.93 v v
gate p $xa 2.065 $pt 1.305 ""
pb [expr {$xa-$ph}] 1.305 [expr {$xb+$ph}] 1.455
# --- T2 (xb): n part (ck) rises into the diagonal; p part (ckb) runs right, steps down past
#     T2n and ends on the ckb contact in the break
gate n $xb $nb 0.655 "" 1.455
gate p $xb 1.89 $pt 1.665 ""
pb [expr {$xb-$ph}] 1.665 [expr {$xb+0.36}] 1.815
pb [expr {$xb+0.285}] 1.40 [expr {$xb+0.435}] 1.815
pb [expr {$xb+0.285}] 1.40 $t_bp 1.55
og::pcon $t_bp 1.48 v v
# --- s1 wall (jogs right around F2c's contact) and the s1 track to S2b's contact ---
dc n $t_s1 0.42 v ; dc p $t_s1 2.34 v
ln $t_s1 0.42 $t_s1 0.50 [expr {$t_s1+$ce}] 0.50 [expr {$t_s1+$ce}] 1.35 $t_s1 1.35 $t_s1 2.34
lb [expr {$t_s2b+0.04}] 1.495 $t_s1 1.665
lb [expr {$t_s2b+0.04}] 1.075 [expr {$t_s2b+0.21}] 1.665
# --- m2 wall (continues down through the centre into the bottom row) ---
cn $t_m2 $nb 0.655 ; cp $t_m2 1.89 $pt
ln $t_m2 0.5 $t_m2 2.3
# --- C1: ckb wall joined to the ckb contact; CLK contact right of the gate ---
cn $t_ckb $nb 0.695 ; cp $t_ckb 1.845 $pt
ln $t_ckb 0.5 $t_ckb 2.3
lb $t_bp 1.315 $t_ckb 1.645
fet2 $t_c1 $nb 0.695 1.845 $pt
# CLK contact right of C1 (0.34 from the ckb wall) and the CLK pin li over the x=5.75 track
set clk_x [expr {$t_ckb+0.34}] ; set clk_y 1.36
og::pcon $clk_x $clk_y v v
# The CLK contact's NPC ends closer to the right side than npc_space: carry it to the
# boundary, over the kit's edge band and the contact's own NPC, so that it merges with a
# neighbour's NPC instead of facing it (Magic DRC does not see NPC; the KLayout deck does).
set npc_lo [expr {$clk_x - $ch - [og::r npc_licon_enc]}]
lassign [og::r npc_edge_band] band_lo band_hi
set npc_b [expr {min($band_lo, $clk_y - $ch - [og::r npc_licon_enc])}]
set npc_t [expr {max($band_hi, $clk_y + $ch + [og::r npc_licon_enc])}]
property MASKHINTS_NPC [og::u $npc_lo] [og::u [expr {$H - $npc_t}]] [og::u $W] [og::u [expr {$H - $npc_b}]]
lb [expr {$t_ckb+0.255}] 1.105 5.835 1.615

# ==================================================================================
# BOTTOM ROW: SE inverter, scan mux, C2, master latch, M2
# ==================================================================================
og::row b
set b_seb 0.26 ; set b_sei 0.505 ; set b_g1 0.72 ; set b_x 1.025 ; set b_xp 1.03 ; set b_sep 0.51
set b_d 1.50 ; set b_mx 1.715 ; set b_y 2.115 ; set b_si 2.64 ; set b_g2 2.855 ; set b_c2 3.07
set b_ck 3.285 ; set b_ckp 3.49 ; set b_mxq 3.83
set b_m1 [expr {$xa+0.215}] ; set b_f1p [expr {$xb-0.02}] ; set b_f1d [expr {$xb+0.45}]
set b_f1dp [expr {$b_f1d+0.01}] ; set b_g3 [expr {$b_f1d+0.275}] ; set b_m2g [expr {$b_f1d+0.49}]
set b_m2 [expr {$b_m2g+0.215}] ; set b_via1 2.455

# --- diffusion ---
# SEi, X, D: n 0.55 / p 0.825; Y, SI, C2: 0.42 / 0.64
og::diff n 0.135 $nb [expr {$b_d+$ge}] 0.835
og::diff n [expr {$b_d+0.15}] $nb [expr {$b_ck+$ce}] 0.655
og::diff p 0.135 1.68 [expr {$b_d+$ge}] $pt
og::diff p [expr {$b_d-$ge}] 1.485 [expr {$b_d+$ge}] $pt
og::diff p [expr {$b_d+0.15}] 2.065 [expr {$b_si-$ge}] $pt
og::diff p [expr {$b_si-$ge}] 1.845 [expr {$b_ck+$ce}] $pt
# master: T1 n 0.42 / p 0.595; F1 0.42 / 0.42; M2 0.65 / 1.0
og::diff n [expr {$b_mxq-$ce}] $nb [expr {$b_m2+$ce}] 0.655
og::diff n [expr {$b_m2g-$ge-0.015}] $nb [expr {$b_m2+$ce}] 0.885
og::diff p [expr {$b_mxq-$ce}] 1.89 [expr {$xa+$ge}] $pt
og::diff p [expr {$xa+0.15}] 2.065 [expr {$b_m2+$ce}] $pt
og::diff p [expr {$b_m2g-$ge-0.015}] 1.485 [expr {$b_m2+$ce}] $pt

# --- SE inverter: seb wall (jogs left around the SE contact); SE gate, its contact, bridge to X-p
dc n $b_seb 0.42 v ; cp $b_seb 1.685 $pt
ln 0.17 0.42 0.17 1.58 $b_seb 1.58 $b_seb 1.90
lb 0.17 1.495 1.145 1.665
lb 0.17 0.335 $b_seb 0.505
fet2 $b_sei $nb 0.835 1.68 $pt
og::pcon $b_sep 1.11 v v
pb [expr {$b_sei-$ph}] 1.25 [expr {$b_sep+0.135}] 1.50
pb [expr {$b_sei-$ph}] 1.455 [expr {$b_x+$ph}] 1.605
dc n $b_g1 0.38 h ; lb [expr {$b_g1-$ch}] 0.0 [expr {$b_g1+$ch}] 0.38
# VPWR tie with its rail contact at x 0.69, under the top row's tie contact
og::dcon p $b_g1 1.68 $pt 1.835 ; lb 0.605 2.34 [expr {$b_g1+$ch}] 2.725 ; og::mcon 0.69 2.64
# --- X: n part (seb) with its contact; p part (SE) from the bridge ---
gate n $b_x $nb 0.835 "" 1.05
og::pcon $b_xp 1.11 h h
gate p $b_x 1.68 $pt 1.455 ""
# --- D (pin) ---
fet2 $b_d $nb 0.835 1.485 $pt
og::pcon [expr {$b_d+0.04}] 1.16 v v
lb [expr {$b_d-$ch}] 1.105 1.695 1.615
# --- mx: n and p contacts with h pads (no wall); the halves are joined to mx' by met1 ---
dc n $b_mx 0.38 h ; dc p $b_mx 2.34 h
# --- Y: n part (SE) contact low, p part (seb) contact high ---
gate n $b_y $nb 0.655 "" 0.80
og::pcon $b_y 0.93 h v
gate p $b_y 2.065 $pt 1.60 ""
og::pcon [expr {$b_y+0.03}] 1.46 v v
# --- SI (pin) ---
fet2 $b_si $nb 0.655 1.845 $pt
og::pcon $b_si 1.30 v v
lb 2.445 1.105 2.725 1.615
# --- SE track: SE contact -> under X-n's contact -> Y-n contact; bump for the pin at (1.15,0.51)
lb 0.515 0.635 [expr {$b_y+$ch}] 0.805
lb 0.515 0.635 0.685 1.11
lb 1.065 0.425 1.235 0.805
lb 1.985 0.635 [expr {$b_y+$ch}] 0.935
# --- seb: high track from the seb wall to Y-p's contact; descent onto X-n's contact ---
lb 0.975 1.835 [expr {$b_y+0.03+$ch}] 2.005
lb [expr {$b_y+0.03-$ch}] 1.46 [expr {$b_y+0.03+$ch}] 2.005
lb [expr {$b_xp-$ch}] 1.11 [expr {$b_xp+$ch}] 1.665
lb 0.975 1.495 1.145 2.005
# --- mx halves: n under the SE track to a riser, p over the seb track to a descent ---
lb [expr {$b_mx-$lh}] 0.295 [expr {$b_via1+$ch}] 0.465
lb [expr {$b_via1-$ch}] 0.295 [expr {$b_via1+$ch}] 0.805
lb [expr {$b_mx-$lh}] 2.255 [expr {$b_via1+$ch}] 2.425
lb [expr {$b_via1-$ch}] 2.105 [expr {$b_via1+$ch}] 2.425
# --- GV2, C2, ck wall, ck contact (on T1p's run) ---
gtie $b_g2 ; vtien $b_g2 1.845 1.785
fet2 $b_c2 $nb 0.655 1.845 $pt
cn $b_ck $nb 0.655 ; cp $b_ck 1.845 $pt
ln $b_ck 0.5 $b_ck 2.3
og::pcon $b_ckp 1.525 v v
lb $b_ck 1.36 $b_ckp 1.69
# --- mx' wall ---
cn $b_mxq $nb 0.655 ; cp $b_mxq 1.89 $pt
ln $b_mxq 0.5 $b_mxq 2.3
# --- T1 (xa): n part (ckb) runs left to C2's gate and rises into the ckb diagonal;
#     p part (ck) runs left to the ck contact
gate n $xa $nb 0.655 "" 1.455
pb [expr {$b_c2-$ph}] 0.73 [expr {$xa+$ph}] 0.88
gate p $xa 1.89 $pt 1.665 ""
pb $b_ckp 1.54 3.70 1.815 ; pb 3.70 1.665 [expr {$xa+$ph}] 1.815
pb [expr {$xa-$ph}] 1.305 [expr {$xb+$ph}] 1.455
# --- F1c (xb): n part (ck) with its contact low; p part (ckb) from the diagonal ---
gate n $xb $nb 0.655 "" 0.80
og::pcon $b_f1p 0.93 v v
gate p $xb 2.065 $pt 1.305 ""
# --- m1: n contact (h) and p contact joined by a wall jogged left around F1c's contact;
#     the low m1 path runs under F1c's contact, rises past it and goes to M2's contact
dc n $b_m1 0.445 h ; dc p $b_m1 2.30 v
ln 4.17 0.445 4.17 1.35 $b_m1 1.35 $b_m1 2.30
lb $b_m1 0.36 4.935 0.53
lb 4.765 0.36 4.935 0.885
lb 4.765 0.715 [expr {$b_m2g+$ch}] 0.885
# --- F1d (m2) ---
fet2 $b_f1d $nb 0.655 2.065 $pt
og::pcon $b_f1dp 1.16 v h
gtie $b_g3 ; vtien $b_g3 1.485 1.835
# --- M2 (m1) ---
fet2 $b_m2g $nb 0.885 1.485 $pt
og::pcon $b_m2g 1.16 v v
lb [expr {$b_m2g-$ch}] 0.715 [expr {$b_m2g+$ch}] 1.16
# m2 wall: short n strap, jog right around M2's contact
dc n $b_m2 0.38 h ; og::dcon p $b_m2 1.485 $pt 1.495
ln $b_m2 0.38 5.81 0.38 5.81 1.62 $b_m2 1.62 $b_m2 2.2
# m2 path: the top row's m2 wall comes down through the centre, to F1d's contact and the m2 wall
ln $t_m2 3.2 $t_m2 1.58 $b_m2 1.58
lb [expr {$b_f1dp-$ch}] 1.16 [expr {$b_f1dp+$ch}] 1.58
# full-height clock polys: xa (ck) and xb (ckb) through the centre band
pb [expr {$xa-$ph}] $pt [expr {$xa+$ph}] [expr {$H-$pt}]
pb [expr {$xb-$ph}] $pt [expr {$xb+$ph}] [expr {$H-$pt}]

# --- met1 links ---
# mx: both halves to the mx' wall
og::via $b_via1 0.72 v ; og::via $b_mxq 0.72 v ; og::m1 $b_via1 0.72 $b_mxq 0.72
og::via $b_via1 2.19 v ; og::via $b_mxq 2.19 v ; og::m1 $b_via1 2.19 $b_mxq 2.19
# ck: F1c-n's contact to the ck contact
og::via $b_f1p 0.93 v ; og::via $b_ckp 1.525 v
og::m1 $b_f1p 0.93 $b_f1p 1.35 $b_ckp 1.35 $b_ckp 1.525
# top row: F2c-n's contact (ckb) to the ckb wall
og::row t
og::via $xa 0.93 v ; og::via $t_ckb 0.93 v ; og::m1 $xa 0.93 $t_ckb 0.93
og::row b

# ==================================================================================
# Ports, numbered in the order of the schematic's subckt line; names of the latch nets
# ==================================================================================
set W [expr {13 * [og::r site_width]}]
og::row b
# each signal pin has two pin shapes, one on each of two crossings of the hd li1 tracks
# inside its li1, so that its routing_terminal (SKY130 design rules, Table C3 (Layers
# Definitions), row routing_terminal) covers two on-grid access points
og::pin D locali 1.525 1.105 1.695 1.275 input signal 2
og::pin D locali 1.525 1.445 1.695 1.615 input signal 2
og::pin SI locali 2.445 1.105 2.615 1.275 input signal 4
og::pin SI locali 2.445 1.445 2.615 1.615 input signal 4
og::pin SE locali 1.065 0.425 1.235 0.595 input signal 3
og::pin SE locali 1.985 0.765 2.155 0.935 input signal 3
og::paint_box pwell 0 0 $W 1.0
og::pin VNB pwell 0.2 0.3 0.4 0.5 inout ground 6
og::pin VGND metal1 0 -0.24 $W 0.24 inout ground 5
og::pin VPWR metal1 0 2.48 $W 2.96 inout power 8
og::pin VPB nwell 0.2 2.6 0.4 2.8 inout power 7
og::netlabel m1 locali 4.17 0.9
og::netlabel m2 locali 5.3 1.58
og::row t
og::pin CLK locali 5.665 1.105 5.835 1.275 input clock 1
og::pin CLK locali 5.665 1.445 5.835 1.615 input clock 1
og::pin Q locali 1.065 1.105 1.235 1.275 output signal 9
og::pin Q locali 1.525 1.105 1.695 1.275 output signal 9
og::pin SO locali 0.145 0.425 0.315 0.595 output signal 10
og::pin SO locali 0.145 1.105 0.315 1.275 output signal 10
og::paint_box pwell 0 0 $W 1.0
og::pin VNB pwell 0.2 0.3 0.4 0.5 inout ground 6
og::pin VGND metal1 0 -0.24 $W 0.24 inout ground 5
og::netlabel s1 locali $t_s1 2.0
og::netlabel s2 locali 2.67 1.3

# ==== END
og::finish
