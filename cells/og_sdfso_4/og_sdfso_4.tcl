# og_sdfso_4 drawing script, v0. Every placement below is chosen by hand; the
# procedures of magic/draw.tcl only turn them into shapes from the rule table.
# Bottom row (b): scan-enable inverter, scan mux, master latch (TG input, clocked
# feedback), M2, clock inverters. Top row (t, drawn in row-local coordinates and
# mirrored): slave latch (TG input, clocked feedback), S2, SO and the four Q fingers.
# v0 joins some stages with short met1 links (SE, seb, mx, the clocks, s1); see
# DESIGN.md and UNMET.md. Floorplan notes are in DESIGN.md.

og::begin og_sdfso_4 19

# --- vertical frame of a row (row-local um) -------------------------------------
set nb 0.235   ;# n diffusion bottom
set n42 0.655  ;# n top, W 0.42
set n65 0.885  ;# n top, W 0.65
set pt 2.485   ;# p top, as in the hd rows
set p64 1.845  ;# p bottom, W 0.64
set L1 0.93    ;# lowest gate-contact level
set L2 1.27
set L3 1.45
set e 0.125    ;# diffusion beyond a contact column centre

# ---- helpers local to this cell ---------------------------------------------------
# n contacts keep their li 0.17 clear of the VGND rail's li strip
proc cn {x yb yt} { og::dcon n $x $yb $yt 0.255 }
proc cp {x yb yt} { og::dcon p $x $yb $yt }
# a wall: li joining the n contact and the p contact of column x (yn, yp: the
# diffusion edges facing the gap; the li starts inside the contacts' straps)
proc wall {x yn yp} { og::li $x [expr {$yn-0.2}] $x [expr {$yp+0.2}] }
# power ties of a column: n source to VGND, p source to VPWR
proc vtie {x ynb ynt ypb ypt} {
    og::tie $x [expr {($ynb+$ynt)/2.0}] 0.0
    og::tie $x [expr {($ypb+$ypt)/2.0}] 2.72
}
# an unsplit gate from the n strip to the p strip
proc fet2 {x nyb nyt pyb pyt} {
    og::gate n $x $nyb $nyt
    og::gate p $x $pyb $pyt
    og::poly $x $nyt $x $pyb
}

# ==================================================================================
# Bottom row
# ==================================================================================
og::row b

# ---- scan-enable inverter: [seb] SE [V] ----
set x_seb 0.33 ; set g_se 0.69 ; set x_v1 0.92
og::diff n [expr {$x_seb-$e}] $nb [expr {$x_v1+$e}] $n42
og::diff p [expr {$x_seb-$e}] $p64 [expr {$x_v1+$e}] $pt
foreach x [list $x_seb $x_v1] { cn $x $nb $n42 ; cp $x $p64 $pt }
wall $x_seb $n42 $p64
vtie $x_v1 $nb $n42 $p64 $pt
fet2 $g_se $nb $n42 $p64 $pt
og::pcon $g_se 1.19 v v
og::li $g_se 1.19 $g_se 1.55

# ---- mux, master and M2:
#   [mx] D [nd] X [V] Y [ns] SI [mx] T1 [m1] F1c [nf1] F1d [V] M2 [m2]
set x_mx1 1.48 ; set g_d 1.84 ; set x_nd 2.11 ; set g_x 2.40 ; set x_v2 2.76
set g_y 3.12 ; set x_ns 3.41 ; set g_si 3.70 ; set x_mx2 4.08 ; set g_t1 4.44
set x_m1 4.80 ; set g_f1c 5.16 ; set x_nf1 5.45 ; set g_f1d 5.74 ; set x_v3 5.97
set g_m2 6.20 ; set x_m2 6.56
# the mux and master p strips sit higher (W 0.42) so that a poly diagonal fits below
set pmx 2.09 ; set pmxt 2.51   ;# mux
set pm 2.12 ; set pmt 2.54     ;# master
set Jx 1.35    ;# SE diagonal, X-p to Y-n
set Ls 1.77    ;# contacts above the SE diagonal
set Jm 1.38    ;# ckb diagonal, T1-n to F1c-p
set Lt 1.80    ;# T1-p's contact, above the ckb diagonal
set Lm1 1.40   ;# m1 from its wall to M2's gate
og::diff n [expr {$x_mx1-$e}] $nb [expr {$x_m2+$e}] $n42
og::diff p [expr {$x_mx1-$e}] $pmx [expr {$x_mx2+$e}] $pmxt
og::diff p [expr {$x_mx2-$e}] $pm [expr {$x_m2+$e}] $pmt
foreach x [list $x_mx1 $x_v2 $x_mx2 $x_m1 $x_v3 $x_m2] { cn $x $nb $n42 }
foreach x [list $x_mx1 $x_v2] { cp $x $pmx $pmxt }
foreach x [list $x_mx2 $x_m1 $x_v3 $x_m2] { cp $x $pm $pmxt }
vtie $x_v2 $nb $n42 $pmx $pmxt
vtie $x_v3 $nb $n42 $pm $pmt
# mx1's wall bulges left through the gap, clearing the track crossing for D's pin
og::li $x_mx1 [expr {$n42-0.2}] $x_mx1 0.80 1.25 0.80 1.25 1.62 $x_mx1 1.62 $x_mx1 [expr {$pmx+0.2}]
foreach x [list $x_mx2 $x_m1 $x_m2] { wall $x $n42 $pm }
# D and SI: unsplit, their contacts are the pins
fet2 $g_d $nb $n42 $pmx $pmxt ; og::pcon $g_d $L2 v v
fet2 $g_si $nb $n42 $pmx $pmxt ; og::pcon $g_si $L2 v v
# pin arms: D and SI reach the track crossings (1.61, 1.19) and (3.45, 1.19)
og::libox 1.525 1.105 $g_d 1.275
og::libox 3.365 1.105 $g_si 1.275
# X (n seb, p SE) and Y (n SE, p seb): the SE parts are one poly, a diagonal under
# the V column; the seb parts are joined by li over it
og::gate n $g_x $nb $n42 "" $L1 ; og::pcon $g_x $L1 h h
og::gate p $g_x $pmx $pmxt $Jx ""
og::poly $g_x $Jx $g_y $Jx
og::gate n $g_y $nb $n42 "" $Jx
og::pcon $g_x $Ls h v
og::gate p $g_y $pmx $pmxt $Ls "" ; og::pcon $g_y $Ls h v
og::li $g_x $L1 $x_v2 $L1 $x_v2 $Ls $g_y $Ls
# T1 (n ckb, p ck) and F1c (n ck, p ckb): the ckb parts are one poly, a diagonal
# under the m1 wall; T1-n carries the ckb contact, T1-p and F1c-n the ck contacts
og::gate n $g_t1 $nb $n42 "" $Jm
og::poly $g_t1 $Jm $g_f1c $Jm
og::gate p $g_f1c $pm $pmt $Jm ""
og::pcon $g_t1 $L1 v v
og::gate p $g_t1 $pm $pmt $Lt "" ; og::pcon $g_t1 $Lt h v
og::gate n $g_f1c $nb $n42 "" $L1 ; og::pcon $g_f1c $L1 v v
# F1d (m2) and M2 (m1): unsplit
fet2 $g_f1d $nb $n42 $pm $pmt ; og::pcon $g_f1d 0.97 v v
fet2 $g_m2 $nb $n42 $pm $pmt ; og::pcon $g_m2 $Lm1 v v
# m1 from its wall to M2's gate; m2 from its wall to F1d's gate
og::li $x_m1 $Lm1 $g_m2 $Lm1
og::li $x_m2 0.97 $g_f1d 0.97

# ---- clock inverters: [ckb] CLK [V] ckb [ck] ----
set x_ckb 7.23 ; set g_clk 7.59 ; set x_v4 7.82 ; set g_c2 8.05 ; set x_ck 8.41
set p42 2.065
og::diff n [expr {$x_ckb-$e}] $nb [expr {$x_ck+$e}] $n42
og::diff p [expr {$x_ckb-$e}] $p42 [expr {$x_ck+$e}] $pt
foreach x [list $x_ckb $x_v4 $x_ck] { cn $x $nb $n42 ; cp $x $p42 $pt }
wall $x_ckb $n42 $p42
wall $x_ck $n42 $p42
vtie $x_v4 $nb $n42 $p42 $pt
fet2 $g_clk $nb $n42 $p42 $pt ; og::pcon $g_clk 1.19 v v
fet2 $g_c2 $nb $n42 $p42 $pt ; og::pcon $g_c2 1.61 v v
# ckb to C2's gate over the CLK gate
og::li $x_ckb 1.61 $g_c2 1.61
# both clocks continue up through the centre into the top row
og::li $x_ckb $pt $x_ckb [expr {5.44-0.40}]
og::li $x_ck $pt $x_ck [expr {5.44-0.40}]

# ---- met1 links of the bottom row ----
# seb: from its wall to the li joining X-n and Y-p
og::via $x_seb 0.51 h ; og::via $x_v2 1.20 v
og::m1 $x_seb 0.51 $x_v2 0.51 $x_v2 1.20
# SE: from the SE inverter's gate to the SE diagonal
og::li $g_x $Ls $g_x 1.55
og::via $g_se 1.55 v ; og::via $g_x 1.55 v
og::m1 $g_se 1.55 $g_x 1.55
# mx: its two walls
og::via $x_mx1 2.21 h ; og::via $x_mx2 2.21 h
og::m1 $x_mx1 2.21 $x_mx2 2.21
# ck to T1-p and F1c-n; ckb to T1-n
og::via $x_ck 2.21 h ; og::via $g_t1 $Lt h ; og::via $g_f1c $L1 h
og::m1 $x_ck 2.21 $g_t1 2.21 $g_t1 $Lt
og::m1 $g_f1c 2.21 $g_f1c $L1
og::via $x_ckb 0.51 h ; og::via $g_t1 $L1 h
og::m1 $x_ckb 0.51 $g_t1 0.51 $g_t1 $L1

# ==================================================================================
# Top row (row-local; mirrored). Its p strips end at 2.43 so that their gates face the
# bottom row's raised p strips across the centre with the poly space to spare.
# ==================================================================================
og::row t
set tpt 2.43   ;# p top
set tp94 1.49  ;# p bottom, W 0.94
set tp42 2.01  ;# p bottom, W 0.42
set tp64 1.79  ;# p bottom, W 0.64
set Lq 1.165   ;# the s2 comb joining SO's and Q's gates
set L3t 1.60   ;# p-part contacts of the slave's split gates

# ---- SO and the four Q fingers: [SO] s2 [V] s2 [Q] s2 [V] s2 [Q] s2 [V] ----
set x_so 0.46 ; set g_so 0.69 ; set x_v5 0.92 ; set g_q1 1.15 ; set x_q1 1.38
set g_q2 1.61 ; set x_v6 1.84 ; set g_q3 2.07 ; set x_q2 2.30 ; set g_q4 2.53
set x_v7 2.76
og::diff n [expr {$x_so-$e}] $nb [expr {$x_v7+$e}] $n65
og::diff p [expr {$x_so-$e}] $tp94 [expr {$x_v7+$e}] $tpt
foreach x [list $x_so $x_v5 $x_q1 $x_v6 $x_q2 $x_v7] { cn $x $nb $n65 ; cp $x $tp94 $tpt }
foreach x [list $x_v5 $x_v6 $x_v7] { vtie $x $nb $n65 $tp94 $tpt }
foreach x [list $x_so $x_q1 $x_q2] { wall $x $n65 $tp94 }
foreach g [list $g_so $g_q1 $g_q2 $g_q3 $g_q4] {
    og::gate n $g $nb $n65
    og::gate p $g $tp94 $tpt
    og::poly $g $n65 $g $tp94
}
# the comb: one poly joining the five s2 gates, out to a contact past the last V
og::poly $g_so $Lq 3.18 $Lq
og::pcon 3.18 $Lq v v
# the two Q walls joined on the track y 1.19 (the Q pin's crossings); SO's stub to x 0.23
og::li $x_q1 1.19 $x_q2 1.19
og::libox 0.145 1.105 $x_so 1.275

# ---- slave and S2: [s2] S2 [V] F2d [nf2] F2c [s1] T2 [m2] ----
set x_s2 4.08 ; set g_s2 4.44 ; set x_v8 4.67 ; set g_f2d 4.90 ; set x_nf2 5.19
set g_f2c 5.48 ; set x_s1 5.84 ; set g_t2 6.20 ; set x_m2t 6.56
og::diff n [expr {$x_s2-$e}] $nb [expr {$x_m2t+$e}] $n42
og::diff p [expr {$x_s2-$e}] $tp42 [expr {$x_m2t+$e}] $tpt
og::diff p [expr {$x_s2-$e}] $tp64 [expr {$x_v8+0.08}] $tpt
cn $x_s2 $nb $n42 ; cp $x_s2 $tp64 $tpt
cn $x_v8 $nb $n42 ; cp $x_v8 $tp42 $tpt
foreach x [list $x_s1 $x_m2t] { cn $x $nb $n42 ; cp $x $tp42 $tpt }
vtie $x_v8 $nb $n42 $tp42 $tpt
wall $x_s2 $n42 $tp64
wall $x_s1 $n42 $tp42
wall $x_m2t $n42 $tp42
# S2 (s1) and F2d (s2): unsplit
fet2 $g_s2 $nb $n42 $tp64 $tpt
og::pcon $g_s2 0.97 v v
fet2 $g_f2d $nb $n42 $tp42 $tpt ; og::pcon $g_f2d 1.39 v v
# s2 from its wall to F2d's gate and to the comb's contact
og::li $x_s2 1.39 $g_f2d 1.39
og::li $x_s2 $Lq 3.18 $Lq
# F2c (n ckb, p ck) and T2 (n ck, p ckb): split, each part to its own contact
og::gate n $g_f2c $nb $n42 "" $L1 ; og::pcon $g_f2c $L1 h v
og::gate p $g_f2c $tp42 $tpt $L3t "" ; og::pcon $g_f2c $L3t h v
og::gate n $g_t2 $nb $n42 "" $L1 ; og::pcon $g_t2 $L1 h v
og::gate p $g_t2 $tp42 $tpt $L3t "" ; og::pcon $g_t2 $L3t h v

# ---- met1 links of the top row ----
# ck: T2-n from below, F2c-p from above; ckb between them to T2-p and F2c-n
og::via $x_ck 0.51 h ; og::via $g_t2 $L1 h
og::m1 $x_ck 0.51 $g_t2 0.51 $g_t2 $L1
og::via $x_ck 2.21 h ; og::via $g_f2c $L3t h
og::m1 $x_ck 2.21 $g_f2c 2.21 $g_f2c $L3t
og::via $x_ckb 1.265 h ; og::via $g_t2 $L3t h ; og::via $g_f2c $L1 h
og::m1 $x_ckb 1.265 $g_f2c 1.265 $g_f2c $L1
og::m1 $g_t2 1.265 $g_t2 $L3t
# s1: its wall to S2's gate, under the clocks
og::via $x_s1 0.51 h ; og::via $g_s2 0.97 h
og::m1 $x_s1 0.51 $g_s2 0.51 $g_s2 0.97

# ---- the m2 wall runs through the centre from the bottom row's m2 column ----
og::row b
og::li $x_m2 $pmt $x_m2 [expr {5.44-$tpt}]

# ==================================================================================
# Ports, numbered in the order of the schematic's subckt line. Signal pins are li1 shapes the router reaches from met1; power pins are the
# rails; VPB is the shared nwell and VNB the p well under each row's n devices.
# ==================================================================================
set W [expr {19 * [og::r site_width]}]
og::row b
og::pin D locali 1.525 1.105 1.695 1.275 input signal 2
og::pin SI locali 3.365 1.105 3.535 1.275 input signal 4
og::pin SE locali [expr {$g_se-0.085}] 1.105 [expr {$g_se+0.085}] 1.275 input signal 3
og::pin CLK locali [expr {$g_clk-0.085}] 1.105 [expr {$g_clk+0.085}] 1.275 input clock 1
og::paint_box pwell 0 0 $W 1.0
og::pin VNB pwell 0.2 0.3 0.4 0.5 inout ground 6
og::pin VGND metal1 0 -0.24 $W 0.24 inout ground 5
og::pin VPWR metal1 0 2.48 $W 2.96 inout power 8
og::pin VPB nwell 0.2 2.6 0.4 2.8 inout power 7
og::row t
og::pin Q locali 1.525 1.105 1.695 1.275 output signal 9
og::pin SO locali 0.145 1.105 0.315 1.275 output signal 10
og::paint_box pwell 0 0 $W 1.0
og::pin VNB pwell 0.2 0.3 0.4 0.5 inout ground 6
og::pin VGND metal1 0 -0.24 $W 0.24 inout ground 5

# names of the latch nets, which the characteriser holds at the start of each run
og::row b
og::netlabel m1 locali $x_m1 1.60
og::netlabel m2 locali $x_m2 1.60
og::row t
og::netlabel s1 locali $x_s1 1.40
og::netlabel s2 locali $x_s2 1.80

og::finish
