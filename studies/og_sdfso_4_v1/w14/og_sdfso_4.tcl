# og_sdfso_4, 14-site variant (a study, not the cell): the candidate's D branch kept. Notes: README.md here.
og::begin og_sdfso_4 14
set W [expr {14 * [og::r site_width]}]
set nb 0.235 ; set pt 2.485
# ---- local helpers ---------------------------------------------------------------
# diffusion of one gate column: n W wn, p W wp, from x-l to x+r (0 = none)
proc dv {x wn wp {l 0.325} {r 0.325}} {
    global nb pt
    if {$wn > 0} { og::diff n [expr {$x-$l}] $nb [expr {$x+$r}] [expr {$nb+$wn}] }
    if {$wp > 0} { og::diff p [expr {$x-$l}] [expr {$pt-$wp}] [expr {$x+$r}] $pt }
}
# gates of a column; split=1 leaves the gap free (each part with its endcap)
proc gt {x wn wp {split 0}} {
    global nb pt
    og::gate n $x $nb [expr {$nb+$wn}]
    og::gate p $x [expr {$pt-$wp}] $pt
    if {!$split} { og::poly $x [expr {$nb+$wn}] $x [expr {$pt-$wp}] }
}
# n / p contacts over a W (li strap clear of the outer rail)
proc cn {x wn {hi ""}} { global nb ; og::dcon n $x $nb [expr {$nb+$wn}] 0.255 $hi }
proc cp {x wp {lo ""}} { global pt ; og::dcon p $x [expr {$pt-$wp}] $pt $lo }
# wall: li joining a column's n and p contacts
proc wall {x wn wp} { global nb pt ; og::li $x [expr {$nb+$wn-0.1}] $x [expr {$pt-$wp+0.1}] }
# ties of a column to VGND (outer rail) and VPWR (centre rail)
# top-row VPWR tie sharing the mcon of a bottom-row tie at x2 (rows' ties too close)
proc vtiet {x wn wp x2} {
    global nb pt
    og::tie $x [expr {$nb+$wn/2.0}] 0.0
    og::li $x [expr {$pt-$wp/2.0}] $x 2.8 $x2 2.8
}
# short n contact at the rail edge of the strip, tied to VGND (li enclosing it sideways)
proc cns {x} {
    og::paint_box ndiffc [expr {$x-0.085}] 0.295 [expr {$x+0.085}] 0.465
    og::libox [expr {$x-0.165}] 0.295 [expr {$x+0.165}] 0.465
    og::libox [expr {$x-0.085}] 0.0 [expr {$x+0.085}] 0.465
}
proc vtie {x wn wp} {
    global nb pt
    og::tie $x [expr {$nb+$wn/2.0}] 0.0
    og::tie $x [expr {$pt-$wp/2.0}] 2.72
}
set STAGE [expr {[info exists ::env(STAGE)] ? $::env(STAGE) : 99}]

# =====================================================================================
# Top row (row-local, mirrored): [ckb] C1 [V] C2 [ck] brk [m2] T2 [s1] F2c - F2d [V]
#   S2b [s2] S2a [V] q1 [Q] q2 [V] q3 [Q] q4 [V] so [SO]
# =====================================================================================
og::row t
set t_ckb 0.26 ; set t_c1 0.475 ; set t_vc 0.7125 ; set t_c2 0.95 ; set t_ck 1.165
set t_m2 1.715 ; set t_t2 1.93 ; set t_s1 2.145 ; set t_f2c 2.36 ; set t_f2d 2.825
set t_v2 3.065 ; set t_s2b 3.305 ; set t_s2 3.52 ; set t_s2a 3.735 ; set t_v3 3.95
set t_q1 4.165 ; set t_Q1 4.38 ; set t_q2 4.595 ; set t_v4 4.81 ; set t_q3 5.025
set t_Q2 5.24 ; set t_q4 5.455 ; set t_v5 5.67 ; set t_so 5.885 ; set t_SO 6.1
# clock inverters: C1 0.5/0.7, C2 0.42/0.9
dv $t_c1 0.5 0.7 0.34 0.325 ; dv $t_c2 0.42 0.9 0.325 0.34
gt $t_c1 0.5 0.7 ; gt $t_c2 0.42 0.9
cn $t_ckb 0.5 ; cp $t_ckb 0.7 ; wall $t_ckb 0.5 0.7
cn $t_ck 0.42 ; cp $t_ck 0.9
cn $t_vc 0.42 ; cp $t_vc 0.7 ; vtie $t_vc 0.42 0.7
# slave: T2 (0.42/0.94), F2c, F2d (0.42/0.42)
dv $t_t2 0.42 0 0.34 0.265 ; og::diff p [expr {$t_t2-0.34}] [expr {$pt-0.94}] [expr {$t_t2+0.14}] $pt ; og::diff p $t_t2 [expr {$pt-0.42}] [expr {$t_t2+0.265}] $pt ; dv $t_f2c 0.42 0.42 ; dv $t_f2d 0.42 0.42 0.325 0.325
gt $t_t2 0.42 0.94 1 ; gt $t_f2c 0.42 0.42 1 ; gt $t_f2d 0.42 0.42
cn $t_m2 0.42 ; cp $t_m2 0.94 ; wall $t_m2 0.42 0.94
cn $t_s1 0.42 ; cp $t_s1 0.42
cn $t_v2 0.42 ; cp $t_v2 0.42 ; vtie $t_v2 0.42 0.42
# S2 (two fingers), Q (four): 0.65/1.0; SO 0.65/0.42
foreach g [list $t_s2b $t_s2a $t_q1 $t_q2 $t_q3] { dv $g 0.65 1.0 ; gt $g 0.65 1.0 }
dv $t_q4 0.65 1.0 0.325 0.265 ; gt $t_q4 0.65 1.0
dv $t_so 0.65 0.42 0.325 0.34 ; gt $t_so 0.65 0.42
foreach x [list $t_s2 $t_Q2] { cn $x 0.65 ; cp $x 1.0 ; wall $x 0.65 1.0 }
cn $t_Q1 0.65 ; cp $t_Q1 1.0
cn $t_SO 0.65 ; cp $t_SO 0.42 ; wall $t_SO 0.65 0.42
cn $t_v3 0.65 ; cp $t_v3 1.0 ; vtie $t_v3 0.65 1.0
og::dcon n $t_v4 $nb [expr {$nb+0.65}] 0.255 0.565 ; og::dcon p $t_v4 [expr {$pt-1.0}] $pt 1.805 ; vtie $t_v4 0.65 1.0
cn $t_v5 0.65 ; cp $t_v5 0.42 ; vtiet $t_v5 0.65 0.42 5.75

if {$STAGE >= 3} {
# ---- top routing ----
# C2's gate (ckb): poly contact left of centre; ckb from C1's output over C1's gate
og::pcon 0.895 1.2 v h
og::li $t_ckb 1.2 0.895 1.2
# ck wall jogged right (clear of C2's contact), T2n's contact merges with it
og::li $t_ck 0.6 $t_ck 0.86 1.37 0.86 1.37 1.54 $t_ck 1.54 $t_ck 1.7
# T2n: arm left under the m2 wall to its contact in the break
og::poly $t_t2 0.7 $t_t2 0.805 1.375 0.805 1.375 1.2
og::pcon 1.375 1.2 v v
og::paint_box poly 1.3 0.73 1.51 1.2
# T2p bar: down into the gap, right under s1 to F2c, down into F2cn (ckb)
og::poly $t_t2 1.6 $t_t2 1.165 $t_f2c 1.165 $t_f2c 0.6
# F2cp (ck): contact right of centre; s1 wall jogged left
og::poly $t_f2c 2.1 $t_f2c 1.62
og::pcon [expr {$t_f2c+0.035}] 1.62 v v
og::li $t_s1 0.6 $t_s1 1.2 2.055 1.2 2.055 2.06 $t_s1 2.06 $t_s1 2.1
# F2d (s2) contact; s2 runs in the gap from F2d to the s2 wall and on to the comb contact
og::pcon [expr {$t_f2d+0.055}] 1.16 v v
og::li $t_f2d 1.16 [expr {$t_q1-0.01}] 1.16
# S2 fingers' gates joined under the s2 wall (s1)
og::poly $t_s2b 1.16 $t_s2a 1.16
# comb: the gates of q1..q4 and so; its contact on q1; Q1 wall jogged right
og::poly $t_q1 1.16 $t_so 1.16
og::pcon [expr {$t_q1-0.01}] 1.16 v h
og::li $t_Q1 0.6 $t_Q1 0.82 [expr {$t_Q1+0.195}] 0.82 [expr {$t_Q1+0.195}] 1.55 $t_Q1 1.55 $t_Q1 1.7
og::libox 4.285 0.255 4.465 0.905 ; og::libox 4.285 1.465 4.465 2.505
# Q walls joined in the gap
og::li [expr {$t_Q1+0.195}] 1.16 $t_Q2 1.16
# met1: ck from T2n's contact to F2cp's contact
og::via 1.375 1.2 h ; og::via [expr {$t_f2c+0.035}] 1.62 h
og::m1 1.375 1.2 2.2 1.2 2.2 1.62 [expr {$t_f2c+0.035}] 1.62
}

if {$STAGE >= 2} {
# =====================================================================================
# Bottom row: [m2] M2 [GV] F1d - F1c [m1] T1 [mx] (free) [GV] c1 - c2 [mx] c4 - c5 [GV] SEi [seb]
# =====================================================================================
og::row b
set b_m2 0.62 ; set b_m2g 0.835 ; set b_v1 1.175 ; set b_f1d 1.39 ; set b_f1c 1.93
set b_m1 2.145 ; set b_t1 2.36 ; set b_mxt 2.575
set b_v2 3.58 ; set b_c1 3.795 ; set b_c2 4.34 ; set b_mx 4.71 ; set b_c4 4.96
set b_c5 5.535 ; set b_v3 5.75 ; set b_sei 5.965 ; set b_seb 6.18
# M2 (0.65/1.0), F1 (0.42/0.42), T1 (0.42/0.64)
dv $b_m2g 0.65 1.0 0.34 0.325 ; gt $b_m2g 0.65 1.0
dv $b_f1d 0.42 0.42 0.325 0.325 ; gt $b_f1d 0.42 0.42
dv $b_f1c 0.42 0.42 0.325 0.325 ; gt $b_f1c 0.42 0.42 1
dv $b_t1 0.42 0 0.265 0.34 ; og::diff p [expr {$b_t1-0.14}] [expr {$pt-0.64}] [expr {$b_t1+0.34}] $pt ; og::diff p [expr {$b_t1-0.265}] [expr {$pt-0.42}] $b_t1 $pt ; gt $b_t1 0.42 0.64 1
cn $b_m2 0.65 ; cp $b_m2 1.0 ; wall $b_m2 0.65 1.0
# GV1: short contacts (n at the rail, p at the centre) so that tracks pass between them
cns $b_v1 ; og::dcon p $b_v1 [expr {$pt-0.42}] $pt 2.175
og::tie $b_v1 2.3 2.72
cn $b_m1 0.42 ; cp $b_m1 0.42
cn $b_mxt 0.42 ; og::dcon p $b_mxt [expr {$pt-0.64}] $pt "" 2.155
# mux: c1 (seb: 0.65/0.42), c2 (D n 0.65 / SI p 0.42), c4 (SI n 0.42 / D p 0.98),
# c5 (SE: 0.42/0.98); SE inverter 0.42/0.42
dv $b_c1 0.65 0.42 0.34 0.325 ; gt $b_c1 0.65 0.42
dv $b_c2 0.65 0.42 0.325 0.325 ; gt $b_c2 0.65 0.42 1
dv $b_c4 0.42 0 0.34 0.325 ; gt $b_c4 0.42 0.98 1
og::diff p [expr {$b_c4-0.14}] [expr {$pt-0.98}] [expr {$b_c5-0.2}] $pt ; og::diff p [expr {$b_c4-0.34}] [expr {$pt-0.42}] $b_c4 $pt
dv $b_c5 0.42 0 0.325 0.325 ; gt $b_c5 0.42 0.98
og::diff p [expr {$b_c5-0.2}] [expr {$pt-0.98}] [expr {$b_c5+0.14}] $pt ; og::diff p $b_c5 [expr {$pt-0.42}] [expr {$b_c5+0.325}] $pt
dv $b_sei 0.42 0.42 0.325 0.34 ; gt $b_sei 0.42 0.42
cns $b_v2 ; og::dcon p $b_v2 [expr {$pt-0.42}] $pt 2.175 ; og::tie $b_v2 2.3 2.72
cn $b_mx 0.42
og::diff p [expr {$b_mx-0.125}] [expr {$pt-0.98}] [expr {$b_c4-0.14}] $pt
og::paint_box pdiffc [expr {$b_mx-0.085}] 1.565 [expr {$b_mx+0.085}] 1.735
og::libox [expr {$b_mx-0.085}] 1.485 [expr {$b_mx+0.085}] 1.815
og::li $b_mx 0.6 $b_mx 1.6
cns $b_v3 ; og::dcon p $b_v3 [expr {$pt-0.42}] $pt 2.175 ; og::tie $b_v3 2.3 2.72
cn $b_seb 0.42 ; cp $b_seb 0.42 ; wall $b_seb 0.42 0.42
}
if {$STAGE >= 4} {
og::row b
# full-height clock columns: x_b = T2p/F1cp (ckb), x_a = F2cp/T1p (ck)
og::poly $b_f1c 2.2 $b_f1c 3.0
og::poly $b_t1 2.2 $b_t1 3.0
# M2's gate (m1): contact right of centre; m1 from the m1 wall on a track over the n strip
og::pcon 0.97 1.16 v v
og::li $b_m1 0.6 $b_m1 0.72 0.97 0.72 0.97 1.16
# F1d's gate (m2): contact; m2 from the top T2 wall down over F1d, and M2's output on a
# track over the p strip
og::pcon 1.45 1.2 v v
og::li $b_m2 1.92 1.515 1.92
og::li 1.515 1.2 1.515 2.645 1.715 2.645 1.715 3.05
# F1cn -> T1p diagonal (ck) under the m1 wall; F1cp (ckb) contact; m1 wall jogged right
og::poly $b_f1c 0.6 $b_f1c 1.325 $b_t1 1.325 $b_t1 1.9
og::poly $b_f1c 2.1 $b_f1c 1.745
og::pcon 1.86 1.745 h v
og::li $b_m1 0.6 $b_m1 1.33 2.2 1.33 2.2 2.165 $b_m1 2.165
# T1n (ckb): arm under T1's mx wall to a contact in the free region
og::poly $b_t1 0.6 $b_t1 0.805 2.83 0.805 2.83 1.06
og::pcon 2.83 1.06 h h
og::paint_box poly 2.665 0.73 2.905 1.06
# T1's mx contacts joined by a loop around T1n's contact (n track, x 3.2, p track)
og::li $b_mxt 0.6 $b_mxt 0.72 3.25 0.72 3.25 1.92 $b_mxt 1.92
# ckb from the top C1 output down the left edge; met1 to F1cp and T1n
og::li 0.26 2.1 0.26 3.05
og::via 0.26 2.1 h ; og::via 1.86 1.745 h ; og::via 2.83 1.06 h
og::m1 0.26 2.1 1.86 2.1 1.86 1.745 2.83 1.745 2.83 1.06
# CLK: C1's gate comes down the left edge to a contact; pin on li there
og::poly 0.475 2.9 0.475 2.715 0.34 2.715 0.34 1.16 0.24 1.16
og::pcon 0.24 1.16 v v
og::libox 0.145 1.0 0.325 1.62
# s1: S2b's gate comes down into the free region to a contact; li up to the top s1 wall
og::poly 3.305 2.9 3.305 2.46 3.135 2.46
og::pcon 3.135 2.46 v h
og::li 3.135 2.46 2.55 2.46 2.55 2.76 2.145 2.76 2.145 3.05
}

if {$STAGE >= 5} {
og::row b
# D: c2n rises into a diagonal under the mx wall to c4p (low under c2p's contact, high
# over c4n's); D contact on c2n's rise, pin li over c1 (tracks x 3.91, 4.37)
og::poly $b_c2 0.9 $b_c2 1.295 4.635 1.295 4.635 1.355 $b_c4 1.355 $b_c4 1.55
og::pcon [expr {$b_c2-0.125}] 1.16 v v
og::libox 3.825 1.075 4.455 1.275
# SI: c2p contact (high) and c4n contact (low), joined by met1; pin li over the c4-c5 node
og::poly $b_c2 2.1 $b_c2 1.745
og::pcon [expr {$b_c2-0.125}] 1.745 v v
og::poly $b_c4 0.6 $b_c4 0.93 [expr {$b_c4+0.125}] 0.93
og::pcon [expr {$b_c4+0.125}] 0.93 h v
og::li [expr {$b_c2-0.125}] 1.745 [expr {$b_c2-0.125}] 2.07 5.2 2.07 5.2 0.93 [expr {$b_c4+0.125}] 0.93
og::libox 4.285 1.785 4.455 2.155 ; og::libox 5.115 1.445 5.375 2.155
# seb: c1 contact; met1 from the seb wall (over the mux) to it
og::pcon [expr {$b_c1-0.06}] 1.6 v h
og::via [expr {$b_c1-0.06}] 1.6 h ; og::via $b_seb 2.225 h
og::m1 [expr {$b_c1-0.06}] 1.6 [expr {$b_c1-0.06}] 2.27 $b_seb 2.27
# SE: c5 and SEi gates joined under GV3; contact there; pin li on track x 5.75
og::poly $b_c5 1.0 $b_sei 1.0
og::pcon $b_v3 1.0 v v
og::paint_box poly [expr {$b_c5-0.075}] 0.835 [expr {$b_sei+0.075}] 1.165
og::libox 5.665 0.635 5.835 2.005
# mx: n track from the mux mx wall to T1's mx loop
og::li $b_mx 0.72 3.25 0.72
}

if {$STAGE >= 6} {
# ---- ports (order of the schematic's subckt line) ----
og::row t
og::libox 6.125 0.255 6.295 0.905 ; og::libox 6.125 2.045 6.295 2.505
og::row b
og::pin CLK locali 0.145 1.1 0.325 1.62 input clock 1
og::pin D locali 3.825 1.075 4.455 1.275 input signal 2
og::pin SE locali 5.665 0.635 5.835 2.005 input signal 3
og::pin SI locali 5.115 1.445 5.375 2.155 input signal 4
og::paint_box pwell 0 0 $W 1.0
og::pin VNB pwell 0.2 0.3 0.4 0.5 inout ground 6
og::pin VGND metal1 0 -0.24 $W 0.24 inout ground 5
og::pin VPWR metal1 0 2.48 $W 2.96 inout power 8
og::pin VPB nwell 0.2 2.6 0.4 2.8 inout power 7
og::row t
og::pin Q locali 4.285 0.255 4.465 0.905 output signal 9
og::pin SO locali 6.125 0.255 6.295 0.905 output signal 10
og::paint_box pwell 0 0 $W 1.0
og::pin VNB pwell 0.2 0.3 0.4 0.5 inout ground 6
og::pin VGND metal1 0 -0.24 $W 0.24 inout ground 5
# internal net names
og::row b
og::netlabel m1 locali $b_m1 0.5
og::netlabel m2 locali $b_m2 0.5
og::row t
og::netlabel s1 locali $t_s1 0.5
og::netlabel s2 locali $t_s2 0.5
}
og::finish
