# og_sdfso_4 v1 at 13 sites: second attempt (floorplan only, nothing drawn)

Result: no layout drawn. The time went on the floorplan (topology) question, and no
13-site arrangement of the candidate circuit was found that closes. Each closed
compartment and each row-crossing was checked against the rules in template.rules.
"Closes" means every net routable in li/poly with a few short met1 links, and met1 can
never cross the centre VPWR rail.

A scratch script that draws a cell script with magic/draw_cell.tcl and runs magic/drc.tcl
(tapped and array), magic/views.tcl, checks/lvs.sh and checks/qa/template_check.py was
checked on v0 (DRC 0/0, LVS pass, template_check gives v0's UNMET rows); it was not used on
a v1 drawing, since none was made.

## Notation
Bottom row = master (T1 n ckb / p ck between mx and m1; F1 clock column F1c n ck / p ckb;
F1 data column F1d (m2)); top row = slave (T2 n ck / p ckb between s1 and m2; F2c n ckb / p ck;
F2d (s2)). "Aligned cores": T1 under F2c (x_a, p parts both ck -> one full-height poly),
F1c under T2 (x_b, p parts both ckb -> one full-height poly). B5 = T1's compartment
[mx wall, m1 wall]; B6 = [m1 wall, next wall] (F1c, F1c-F1d node, F1d, GV, ...);
T4 = [s2 wall, s1 wall] (S2b, GV, F2d, node, F2c); T5 = T2's compartment [s1, m2].

## Facts established (by rule arithmetic from template.rules)
1. A gate between two walls 0.43 apart (B5, T5) cannot carry a poly contact at all: the li
   pad would be 0.045 from each wall, and a via on it needs the same pad. So T1 and T2 must be
   joined entirely by poly: the p part through the full-height column and the n part by one
   diagonal under the latch-node wall. This forces bottom diagonal ckb (T1n-F1cp) and top
   diagonal ck (F2cp-T2n). That leaves a ck stub F1c-n in B6 and a ckb stub F2c-n in T4,
   plus one feed for each full-height network.
   Exception: T2 at a row end next to a break can branch its n and/or p poly under the m2
   wall into the break (poly under li is legal) and take a contact there, or run on under
   the next wall into C2's gate.
2. The bottom F1c-F1d node (x_b+0.18) always lies under the top m2 contact (x_b+0.215). So
   the only centre exit of B6 can carry only m2. Moving m2 elsewhere means lengthening the
   node by 0.14 and raising F1d's gate as a full-height poly into a top break. That poly
   then blocks T2's branches. T4's node (x_a-0.18) lies over the bottom mx contact.
   With the top m2 and bottom m1 p straps shortened, the centre band over the core region is
   tie-free, so ONE li net can link T4 and B6 through their nodes. Both compartments need
   both clocks, though.
3. m1 cannot leave the bottom row (its compartments' exits are taken), so M2 must sit in B6
   (F1d [GV] M2 [m2]). Inside B6, m1 runs low to M2's contact and m2 high from the node to
   F1d's contact, interleaved, which is planar.
4. SO can move to the bottom-left: make the top's first Q gate and the bottom SO gate one
   full-height s2 column (top q1 x = bottom so x = 0.475). This frees 0.43 um in the top row,
   enough for both clock inverters after T2's m2 and a break
   ([m2] brk [ck] C2 [GV] C1 [ckb], last contact 5.625 with the comb-pcon spacing).
5. Widths: the split clock columns with a diagonal need p_bottom - n_top >= ~1.0-1.4 um.
   With the candidate's TGs (0.65/1.0) a diagonal plus the contacts above and below it do
   not fit. T1 has to go to about 0.42/0.64 and T2 to about 0.42/0.94. The mux column whose
   split parts are seb/SE needs 0.42/0.42 (v0's values) for the SE poly line, against the
   candidate's D-branch MDn2/MDp2 0.65/1.0. Every such change needs the sizing bench.
6. Candidate stack order (clock device next to the latch node) rules out the study's
   unsplit L/R core (A1). A1 needs F1/F2 with the clock device at the rail side, which
   bench.tcl's topology check rejects. Even A1 needs a met1 link or centre exit in each core
   (mx crosses m1 in the bottom gap, m2 crosses s1 in the top gap).
7. Width: every arrangement that puts a clock inverter right of M2 in the bottom row misses
   by ~0.08 um (T1 fixed at x >= 3.415 by the top row -> m2 at 4.85 -> [ck] C2 [GV] ends 5.80).
   With SO in the top, the bottom-left can hold SEi plus one clock inverter sharing its GV
   ([seb] SEi [GV] C1 [ckb]), but that clock source is ~2.5 um from the cores, across the mux.

## Closest plan found (not drawn): "Y3", ~5 met1 links, ~4.5 um
Top:    [GV] q1 [Q] q2 [GV] q3 [Q] q4 [GV] S2a [s2] S2b [GV] F2d - F2c [s1] T2 [m2] | brk (F1d poly rises) | [ckb] C1 [GV] C2 [ck]
Bottom: [SO] so(=q1 column) [GV] SEi [seb] | [mx] D - X [GV] Y - SI [mx] T1 [m1] F1c - F1d(+0.14) [GV] M2 [m2]
x_a ~3.53, x_b ~3.96; m2 = top m2 wall + F1d full-height poly (pcon in the top break) + bottom
M2 output. ckb runs as one centre-band li from C1's wall to the T4 node (F2c-n stub) and the
B6 node (F1c-p pcon = x_b feed).
met1 hops: ck C2 wall -> T5 T2-n pcon (~1.6, T5 walls bulged); B6 -> B5 T1-n (~0.5, if the
bottom ck diagonal is used); SE and seb over the mux's left mx wall (~1.0 each); s1 over the
ckb descent in T4 (~0.4).
Needs width cuts (T1 ~0.42/0.64, T2 ~0.42/0.94, mux MDn2 0.42, MSp 0.42) and a bench rerun.

## Sizing-bench runs (tclsh cells/og_sdfso_4/sizing/bench.tcl FILE -run DIR -jobs 3; ~15-17 s each)
bench.tcl as committed in 62ee6ba. Each schematic is candidate.spice with only the listed widths
changed (same topology); only muxfit.spice is kept (cells/og_sdfso_4/sizing/muxfit.spice; its
run was repeated with -jobs 2 and gave the same worst ratio, 0.891, CLK->Q fall 0.2 ns tt):
| file | changes (W um) | worst ratio | verdict |
| --- | --- | --- | --- |
| tg_only.spice | T1 .42/.64, T2 .42/.94 | 0.891 (CLK->Q fall 0.2ns tt) | OK: the TG cuts are almost free |
| muxfit.spice | TG cuts + MDp2 .98, MSp .42 | 0.891 (same) | OK, all ratios <= 0.891 |
| y3_sizes.spice | TG cuts + MDn2 .42, MDp2 .94, MSp .42 | 1.051 (setup D rise 0.2ns tt) | MDn2 must stay ~0.65 |
| mux2lvl.spice | TG cuts + MDp2 .57 | 1.223 (setup D fall 0.05ns tt) | MDp2 must stay ~1.0 |
So the D-branch split column (MDn2 seb / MDp2 SE) stays about 0.65/1.0. Its 0.6 um gap then
takes one contact level only ([1.16, 1.21] row-local). Its two halves cannot both be fed
inside the gap. The only arrangement found is a notched D-X node (0.42 wide) with
MDn2's contact jogged 0.2 um left over it (D-X pitch 0.62 instead of 0.36, +0.26 um of row
width), plus the SE poly line X-p -> Y-n at ~1.34 under the GV column.
