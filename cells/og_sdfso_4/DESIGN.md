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

## v0 (this commit)
Bottom row: SE inverter, mux, TG master (ckb diagonal under m1), M2, clock inverters.
Top row: slave, S2, SO and Q. Stages are joined by short met1 links; the width and the
internal met1 length are rows of UNMET.md until the compact floorplan replaces v0.

## v1 sizing (schematic only; no v1 layout yet)
Sizes for v1 are in `sizing/candidate.spice` (42 devices; v0's 40 plus a second S2
finger): C1 0.5/0.7, C2 0.65/0.9, mux D branch n 0.65 / p 1.0, SI branch p 0.64, T1, M2
and T2 0.65/1.0, S2 two fingers of 0.65/1.0, Q fingers p 1.0, SO 0.42/0.42 (W in um,
n/p). On one bench with the kit's sdfxtp_4 (same models, diffusion and v0's extracted
wiring capacitance on both), they give CLK->Q 0.79-0.89 and D setup 0.77-0.89 of
sdfxtp_4's at tt_025C_1v80 and ss_100C_1v60, both points; worst ratio 0.886 (setup D
fall, 0.05 ns, tt). Made by `tclsh cells/og_sdfso_4/sizing/bench.tcl` at commit
62ee6ba; the table, method and what the bench leaves out are in `sizing/README.md`.
The margin is for wiring no more resistive than the kit's: v0's resistance alone added
13-17 % to CLK->Q and 18-37 % to setup, which would use it all.
The v1 floorplan study (width budget at 13 sites, forced crossings, why the first
placements did not close) is `studies/og_sdfso_4_v1/NOTES.md`.
