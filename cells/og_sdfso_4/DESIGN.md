# og_sdfso_4 layout notes

What was learned drawing the cell, so that the next floorplan starts from it.

## Frame (row-local um; the top row is the bottom row mirrored about y = 2.72)
- n diffusion from 0.235 (W 0.42 ends at 0.655, W 0.65 at 0.885); p diffusion ends at 2.485
  as in the hd rows; the centre between the two rows' p diffusion is then 0.47, which is
  exactly two poly end caps (0.13 each) and a poly space (0.21). So two p gates of
  *different* nets may face each other across the centre only if neither p strip is raised
  above 2.485; if one is (for example to 2.525), the two gates must be at least 0.315 apart
  in x. Gates of the *same* net join through the centre into one full-height poly.
- No pcon fits in a 0.47 centre (a poly contact needs 0.235 to p diffusion on both sides).
- Magic extracts standard-cell devices narrower than 0.42 um as special_* models; every
  device is drawn at least 0.42 wide (template.rules: sc_model_min_w).

## Rules that shape every column
- Contact to gate centre 0.23 is the tight pitch (0.46 gate to gate).
- A poly contact on a gate whose neighbouring contact column carries li through the gap
  (a "wall": an output joining its n and p contacts, or a feedthrough) needs 0.36 from that
  column (li spacing), not 0.23.
- Two adjacent gates (0.46 apart) cannot have poly contacts at the same height; their
  contact centres must differ by >= 0.42 (v pads) or 0.435 (h pads).
- A split gate (n and p parts on different nets) with both contacts in the gap needs the
  n contact at >= 0.93 and the p contact >= 0.48 higher (h poly pads).
- A vertical li feedthrough (li crossing a p strip over an uncontacted series node) blocks
  poly contacts on both neighbouring gates over its height.
- met1 via pads (0.23 x 0.29) next to the rails: keep the pad 0.14 clear of the rail.

## Topology facts (the hard part)
- Every output node is a wall across its row's gap; li cannot cross it, poly can pass under
  it only where no gate poly stands beside it.
- Transmission gates between two walls (TG master/slave inputs) leave their split gate in a
  compartment with no way in; clocked inverters (C2MOS) put an uncontacted series node
  beside the clock gate, which gives a feedthrough.
- Clock crossing: a clocked stage and its feedback have opposite n/p clock orders. A poly
  diagonal under the output wall joins the two parts of one clock (e.g. T1-n and F1c-p, both
  ckb), which leaves the other clock with one contact on each side of the wall.
- Core found (C2MOS, both latches stacked): columns g1 (B: mx, T: s2, offset 0.34),
  A (p parts ck, one full-height poly), wall (B: m1, T: s1), B (p parts ckb, full-height),
  m2 (full height). Diagonals: bottom row ckb (A-n to B-p), top row ck (A-p to B-n);
  feedthroughs at the series nodes carry ckb on the A side and ck on the B side between the
  rows. Then ckb is reachable only on one side of the walls and ck only on the other, so
  the clock inverter C2 (ckb in, ck out) needs one crossing: a short met1 link or a new idea.
- The scan mux with a single SE inverter always puts mx either in the middle or at both ends
  of its diffusion; feeding the two split SE/seb gates on both sides of mx needs a crossing.

## v0 (replaced by v1; in git history)
19 sites. Bottom row: SE inverter, mux, TG master (ckb diagonal under m1), M2, clock
inverters; top row: slave, S2, SO and Q; stages joined by met1 links (33.5 um).

## v1 (this commit): 13 sites, 5.98 x 5.44 um
Columns (x in um; row-local y; the top row mirrored; `[x]` a contact column on net x, GV a
column tied to VGND and VPWR, `-` a series node without contact, `|` a break):

    bottom: [seb .26] SEi .505 [GV .72] X 1.025 - D 1.50 [mx 1.715] Y 2.115 - SI 2.64 [GV 2.855]
            C2 3.07 [ck 3.285] | [mx' 3.83] T1 4.055 [m1 4.27] F1c 4.53 - F1d 4.995 [GV 5.21] M2 5.47 [m2 5.685]
    top:    [SO .26] SO .475 [GV .69] Q1 .95 [Q 1.165] Q2 1.38 [GV 1.595] Q3 1.81 [Q 2.025] Q4 2.24
            [GV 2.455] S2a 2.67 [s2 2.885] S2b 3.10 [GV 3.315] F2d 3.575 - F2c 4.055 [s1 4.27]
            T2 4.53 [m2 4.745] | [ckb 5.29] C1 5.505 [GV 5.72]

- Mux in the kit's order, `[GV] X - D [mx] Y - SI [GV]` (X: n seb / p SE; Y: n SE / p seb),
  SE and seb crossing as the kit's do: SE on a poly bridge from the SE inverter's gate over
  the GV column to X-p, and on a low li track over the n strips to Y-n; seb on a high li
  track over the p strips to Y-p, with a descent over the SE bridge to X-n's contact.
- Latch cores stacked: column xa = 4.055 holds T1 (bottom) and F2c (top), column xb = 4.53
  holds F1c (bottom) and T2 (top); the p part of each column is one poly through the centre
  band (ck at xa, ckb at xb). Each row joins the other clock by one poly diagonal under its
  latch-node wall. No clock strap: C1 (top break) drives ckb through T2-p's poly run to xb,
  C2 (bottom, between mux and core) drives ck through T1-p's poly run to xa.
- Q fingers and SO on one poly comb, S2's two fingers on a poly bridge under the s2 wall.
- Pins on li1: D, SE, SI in the bottom row, CLK, Q, SO in the top row; each has at least two
  on-grid access points and none lies under met1 (template check, rules pin.*, met1.pins,
  pins.rows).

met1 left inside (8.42 um by the comparison report's measure, the kit's sdfxtp_4 13.28 um;
four links, each on one horizontal track except the ck jog):
1. and 2. the mux output's n and p halves to the master's mx' column, across C2's ck wall
   (the halves cannot join in li inside the mux: the SI pin's li takes the only free column);
3. bottom row: F1c-n's contact (ck) to the ck contact on T1-p's poly run;
4. top row: F2c-n's contact (ckb) to the ckb wall.

Sizes against the sizing bench's candidate (`sizing/candidate.spice` via `muxfit.spice`),
W in um, n / p:

| device | candidate | v1 | why |
| --- | --- | --- | --- |
| MDn2 / MDp2 (X: seb / SE) | 0.65 / 0.98 | 0.60 / 0.805 | X's gap holds X-n's contact and the SE bridge above it (two levels): n + p = 1.405 |
| MDn / MDp (D) | 0.65 / 1.0 | 0.60 / 1.0 | D's n takes X's height; its p stands on a diffusion block of its own |
| SEn / SEp | 0.42 / 0.64 | 0.60 / 0.805 | same height as X across the shared GV column |
| MSn, MSn2, MSp, MSp2 | SI next to mx | SE / seb next to mx | the kit's order |
| C1, C2 | 0.5 / 0.7, 0.65 / 0.9 | 0.46 / 0.64, 0.42 / 0.64 | C1 stands in the top row's break beside the ckb contact; C2 shares a GV column with SI (one height) |
| T1p, T2p | 0.64, 0.94 | 0.595 | each p part's poly run passes 0.21 above the other clock's diagonal |

A height change between two gates 0.43 apart is illegal (the taller diffusion must reach
0.25 past its gate and stay 0.075 from the neighbour's poly): it costs 0.045 um of pitch,
which is why neighbours were made one height. Six VPWR ties (x 0.72, 2.855, 5.255 in the
bottom row, 1.595, 2.455, 3.315 in the top) carry two contacts instead of one, and M2's p
drain three: Magic's R+C extraction charges 585 ohm a p-diffusion contact, and with one
contact a tie's resistance set more of CLK->Q and setup (3.7-5.7 % and 4.5-5.3 % when it is
taken out) than the clock wiring on poly (1-2 %). With these sizes the sizing bench
(`tclsh cells/og_sdfso_4/sizing/bench.tcl cells/og_sdfso_4/og_sdfso_4.spice`, schematic
with v0's wiring estimate) gives CLK->Q 0.90-0.95 and D setup 0.75-0.86 of sdfxtp_4's on
the same bench, worst 0.953 (CLK->Q rise, 0.2 ns, 50 fF, tt).

Characterised on its own R+C extraction (the committed Liberty), against the kit's
Liberty (reports/og_sdfso_4_vs_sdfxtp_4.md): CLK->Q 0.98-1.07x at tt and 0.81-0.83x at ss;
D setup 1.17-1.29x at tt, 0.86-1.01x at ss; clock energy 0.77-0.80x; area 1.08x. The
extraction adds about 10 % to CLK->Q over the bench (0.361 against 0.329 ns, rise,
0.05 ns, 5 fF, tt). The kit's own Liberty is not like for like with ours: re-simulated on
its Magic R+C extraction by the capture boundary (0.5 ns slews, tt), sdfxtp_4 needs 0.168 ns
of D setup where its Liberty says 0.155 ns, while ours is characterised at a 10 % push-out.
The comparison with the kit twin's extraction by our characteriser is not built yet (row R
of UNMET.md), so the setup ratios above carry part method, part circuit. What was tried
for speed inside the floorplan and did not pay: clock wiring moved off poly, m1 or m2 on
other layers, wider clock inverters (they move delay between CLK->Q and setup); the slave
and master paths cannot widen (the clock poly runs and diagonals), and cutting wiring
capacitance on s1, m1, mx and m2 would (30 % on s1: CLK->Q -16/-9 ps) but no reroute tried
lowered it.

Tried and not kept: a floorplan with master and slave cores aligned and full-height clock
polys carrying both clocks at 13 sites (short by 0.005-0.17 um at several places); a
14-site layout that keeps the candidate's D branch (0.65 / 0.98), clean in every cell gate
but excluded by the width rule: `studies/og_sdfso_4_v1/w14/` (CLK->Q 0.94-0.99x and D
setup 1.12-1.33x of the kit's Liberty at tt, area 1.17x).
