# og_sdfso_4_c: compact met1-free layout study

Status: **no met1-free layout at <= 13 sites was found.** What is here:

- `og_sdfso_4_c.spice`: hand-written schematic (40 devices: SE inverter, two clock inverters,
  8-device inverting mux, TG master with clocked (C2MOS) feedback, TG slave with clocked
  feedback, Q as four fingers n W0.65 / p W1.0, separate SO inverter; all others W0.42).
- `func.py`: ngspice check of the schematic (combined lib, tt, 12 clock edges, Q and SO against
  next state = SE ? SI : D): 24/24 checks pass, about 5 s; it fails on a mutated netlist.
- `og_sdfso_4_c.tcl`: a **placement study**, not a cell: all 40 devices in 13 sites with explicit
  coordinates, the two full-height clock polys, ties and three walls; no signal routing, no pins.
  It draws DRC-clean (magic/drc.tcl: 0 tapped, 0 array) and extracts 40 devices of the schematic's
  sizes (16 n + 16 p W0.42, 4 n W0.65, 4 p W1.0, no special_* models). Draw:
  `OG_CELL=og_sdfso_4_c OG_SRC=studies/og_sdfso_4_c OG_OUT=<dir> magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/sky130A.magicrc magic/draw_cell.tcl`
  (about 1 s; DRC about 1 s).

## Width budget (why 13 sites is at the edge)

- 13 sites = 5.98 um; first/last contact centre 0.26 / 5.72, so 5.46 um of contact span per row.
- Gate slot 0.43 (contact to gate 0.215 is the minimum); a diffusion break between two contacts
  of different nets costs 0.52 (2 x 0.125 enclosure + 0.27 spacing) instead of a shared contact.
- Gate columns needed: mux 4, SE inverter 1, latches 6 (see the core below: 12 clocked/feedback
  devices in 3 columns per row), M2, S2, SO, C1, C2 one each, Q 4 = **20 slots = 8.60 um**.
- Stages chain without a break only by sharing a G/V contact (inverter pairs, Q fingers, the
  conventional mux whose ends are G/V). The latch cores end in mixed contacts (e.g. n mx / p V),
  so they need breaks. The best arrangement found has 4 breaks: 8.60 + 4 x 0.52 = 10.68 of
  10.92 um. Both rows of the study end at 5.66 / 5.70.
- "Insertion": an inverter can sit inside a break between a chain end with G and one with V
  (its n device shares the G, its p device the V, output n and p contacts 0.13 apart with a jogged
  wall); it costs one gate slot and no extra break. The study uses three (S2, SO; C2).

## Floorplan of the study (x of columns, um; n / p nets)

Bottom row (master side):
`0.26 seb | 0.475 SE | 0.69 G/V | 0.905 seb/SE | 1.12 - | 1.335 D | 1.55 mx wall | 1.765 SI | 1.98 - |
2.195 SE/seb | 2.41 G/V || 2.99 mx/V | 3.205 X | 3.42 m1/- | 3.635 m2 | 3.85 -/m1 | 4.065 Y | 4.28 G/mx |
4.495 ckb(n) | 4.71 ck(n) || 4.80 ck(p) | 5.015 ckb(p) | 5.23 G/V | 5.445 CLK | 5.66 ckb`

Top row (slave side, mirrored):
`0.26..1.98 Q fingers (G/V, Q, G/V, Q, G/V; gates s2; p W1.0) | 2.255 s1 (p) | 2.47 s2 (p) ||
2.56 s2 (n) | 2.775 s1 (n) | 2.99 G/m2 | 3.205 X | 3.42 -/s1 | 3.635 s2 | 3.85 s1/- | 4.065 Y |
4.28 m2/V | 4.495 m1 (M2) | 4.71 G/m2 | 4.925 s2 (n) | 5.14 SO (n) || 5.23 SO (p) | 5.445 s2 (p) | 5.66 V`

## Ideas that worked (keep for the real cell)

- **Full-height clock polys.** With the two latches stacked (master bottom, slave top), column X
  carries ckb through all four strips: T1n and the master feedback pull-up clock (bottom),
  T2p and the slave feedback pull-down clock (top); column Y carries ck for the four mirror
  devices. ck and ckb become one poly each, li crosses them freely, a poly contact can sit
  anywhere along them. This removes every clock-distribution crossing of v0.
- Between X and Y sits one data column per row (bottom: F1 data m2, top: F2 data s2); the
  contact nets around it are then forced (X left): bottom n `mx X m1 m2 nf1 Y G`, p `V X pf1 m2
  m1 Y mx`; top n `G X nf2 s2 s1 Y m2`, p `m2 X s1 s2 pf2 Y V`.
- A gap holds two levels: poly contacts (centre 0.93..1.165 row-local) and an li track at
  1.185..1.355 above them, 0.17 apart.
- A wall can be moved sideways by an li run at n-strip level over a gate onto an uncontacted
  series node, then up through the gap (e.g. m1: b-n to c, up to c-p), which frees the other column
  for a feedthrough (mx reaches a-n through the uncontacted b-p node).
- A two-sided diffusion break (n and p) 0.55 wide lets a gate poly rise from a gap into the
  channel (used on paper to bring SE from the mux's right split gate up to the channel).
- VPWR as a p-diffusion tab from the p strip up to a contact + mcon on the rail would make a tie
  transparent to li (only the contact band 2.55..2.89 blocked) at the cost of 0.01 um per
  neighbouring gate (tab to gate 0.225); not yet drawn in Magic.

## Crossings found (the dead ends, so they need not be redrawn)

- Stacked core: the master input (mx for a TG, or the split mxn/mxp of a clocked mux) has one
  terminal on each side of the X..Y core (bottom a-n and d-p), and so does the slave input (top
  a-p and d-n for a TG; the m1 gates left and right for a clocked inverter). Each must cross the
  core in the channel.
- G1 (m2) and G1' (s2) share one x. If m2 joins top a-p and G1 in the channel, the s2 contact on
  G1' is enclosed; putting either contact in its gap is blocked by the walls 0.215 away (0.36 is
  needed next to a wall).
- Clock inverters: in every arrangement found X is reachable from one side of the core only and
  Y from the other, so C2 (ckb in, ck out) needs one crossing.
- Split-clock core (A/B with diagonals): the ckb and ck feedthrough verticals through the
  channel box in the m1 and s1 contacts between them, so it needs more than the one link for C2.
- Scan mux: the conventional form has the SE/seb X (needs a poly layer of its own or a second SE
  inverter, which is one slot too many); the AOI22 form (pull-up V-{D||seb}-pm-{SI||SE}-mx,
  equal by consensus, all four columns full) has pm on three contacts around mx, which knots with
  the mx exit unless mx leaves through the gap, which the SE inverter insertion then blocks.

## Router experiments (the router was run from a scratch folder and is not committed)

A grid router (0.005 um cells, li + poly + optional met1, negotiated congestion, Magic-checked
geometry rules) on the study floorplan and on a variant with the AOI22 mux: li + poly only left
14..23 spacing conflicts after 12 rounds (about 15 s a round, 1 core); with met1 allowed at a high
cost it used 10..11 met1 segments of 0.3..3 um and still left 2..3 conflicts (16..20 rounds, about
5 min). So the study floorplan is far from the one-short-link
fallback, consistent with the crossings listed above (a router that does not converge proves nothing by itself).

## What is left

A met1-free og_sdfso_4 at 13 sites needs a new idea against the crossings above (or a different
circuit with fewer columns or crossings); at 13 sites the length leaves 0.24 um in total, so it
cannot buy width. The full-height clock columns and the insertion trick are worth taking into
any floorplan, including a wider one.
