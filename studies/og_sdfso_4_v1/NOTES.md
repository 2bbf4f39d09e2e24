# og_sdfso_4 v1: floorplan study (not a cell)

Status: v1 is drawn at 13 sites and is the cell (cells/og_sdfso_4: the drawing script and
DESIGN.md give its floorplan). The notes below are the earlier floorplan attempts that did
not close; `attempt2.md` is the second, and `w14/` a 14-site layout drawn as a fallback.

## Width budget (13 sites = 5.98 um)

- Contact centres of a row run from 0.26 to 5.72: 5.46 um.
- Pitches: gate to gate with a contact between 0.43; with an uncontacted series node
  0.36; a break between two diffusions (contact to contact) 0.52.
- Gate columns of the cell: SE inverter 1, mux 4, master latch 3 (two clock columns and
  the feedback data gate) plus M2 1, slave latch 3 plus S2 1, SO 1, Q 4, C1 1, C2 1:
  **20**. Both rows together hold 12.7 gate slots each with no break, so 20 columns leave
  room for four breaks (two uncontacted mux nodes give back 0.14).
- A row reaches 10 gates with one break only when a chain can end on a contact its
  neighbour shares. Chains found: `[SO] s2 [VG] s2 [Q] s2 [VG] s2 [Q] s2 [VG] S2 [s2]`
  (6 gates, 2.58 um); `[seb] SE [VG] mux [VG] X [x]` (SE inverter, mux, one more
  inverter: 6 gates, 2.44 um with the mux's two uncontacted nodes); a latch core (3 gates,
  1.29 um); M2 "twisted" onto an end of the slave core (below).

## The latch cores: full-height clock polys

Master core in the bottom row and slave core in the top row at the same x, columns
`c0 L c1 D c2 R c3` (0.215 apart). L and R are single polys running through all four
strips and the centre, one clock each; D is each latch's feedback data gate. The device
assignment is forced once L's clock is chosen:

| | L = ckb, R = ck (A1) | L = ck, R = ckb (A2) |
| --- | --- | --- |
| bottom c0 / c1 / c2 / c3 (n, p) | mx,V / m1,- / -,m1 / G,mx | G,mx / -,m1 / m1,- / mx,V |
| top c0 / c1 / c2 / c3 (n, p) | G,m2 / -,s1 / s1,- / m2,V | m2,V / s1,- / -,s1 / G,m2 |

"-" is an uncontacted series node, usable as an li feedthrough across the strip.

Consequences, each checked by drawing or by the planar argument:
- The transmission-gate input (mx, m2) sits at **both ends** of its core, n side at one
  end and p side at the other, and the latch node (m1, s1) joins c1 and c2 across the
  gap. In the gap the two cross; one of them has to leave through the centre (a
  feedthrough over the uncontacted node) or through met1.
- M2 can be drawn **twisted** onto a slave-core end: on A1's top c3 (n m2, p V) it is
  `n [m2 c3] m1 [G]`, `p [V c3] m1 [m2]`, one gate slot and no break. No other inverter
  of the cell has a core end it can share (S2, SO, C1, C2 need G and V, or their own
  output, there).
- With the cores aligned, D1 and D2 can take their contacts in the centre (D1 in its lower
  half, D2 in its upper half). With the cores offset by one column (0.43, the offset the
  bottom row's widths left when the mux sits next to its core), D1 sits under L's top part and D2 over R's bottom
  part, so both need their contacts in the gaps, where the latch node blocks them.
- Whichever row holds the clock inverters, **one clock wire crosses a core**: C1's output
  must reach C2's gate and one of L/R, C2's output the other, and L and R are on opposite
  sides of D.
- Ties block the centre: a bottom-row VPWR tie occupies li from its strap up to y 2.725
  (its rail contact at 2.64), a top-row tie from y 2.715 up (contact at 2.80). A wire
  crossing the centre passes a bottom tie only above 2.895 and a top tie only below 2.545,
  and switches between the two only where a bottom tie and a top tie are at least about
  0.5 um apart in x.

## The scan mux

- With four gate columns D, SI, SE-gated and seb-gated, the n network pairs (D, seb) and
  (SI, SE) and the p network pairs (D, SE) and (SI, seb). No column order makes all four
  columns unsplit (two disjoint adjacent pairs of a four-column row are positions 1-2 and
  3-4, and the n and p pairings differ). So SE and seb always cross somewhere: either the
  two split columns are adjacent across a shared G/V contact (the "G in the middle" form,
  mx at both ends, which then cannot share a contact with the SE inverter) or they are
  separated by D, mx and SI.
- The kit (its extraction, x of gates in um): SCE inverter 1.77; split column 2.18 (p SCE)
  / 2.285 (n seb); D 2.65; split column 3.07 (p seb) / 3.155 (n SCE) next to mx; SCD 3.535.
  It carries SCE to the far split column on an li track laid over the top of the n
  diffusion (y 0.615..0.785, x 1.78..3.255) and seb on a track over the bottom of the p
  diffusion (y 1.86..2.075, x 1.435..3.25). Its n-side contact straps are only 0.17 tall
  (li enclosing the contact sideways, 0.275..0.445), which is what leaves room for the
  track. mx's n and p halves are then boxed in between the two tracks and are not joined
  in the mux: they run separately (y 0.695..0.865 and 1.825..1.995) to the master
  transmission gate, whose n and p inputs share one contact column. The kit's clocks run
  on two met1 straps (y 0.78..0.92 from x 1.14 to 6.71 and y 1.80..1.94 from 0.70 to 6.71,
  starting at its two clock inverters' outputs).
- In our aligned-core floorplan the master's TG inputs are at opposite core ends, so mx's
  two halves have to be joined in the mux region after the far split column, which needs
  a free column there.
- **Pins.** The specification asks for two on-grid access points per pin; the kit's D pin
  li (2.46..2.795 x 1.355..1.685) covers at most one crossing of the hd grid. In our mux
  the candidate pin columns are the X tracks that fall on li-free columns: 0.69 (over the
  VG contact column, free between its straps), 1.15 and 2.07 (over the uncontacted
  nodes), 2.53. Each input pin needs a stripe of at least 0.51 um over two Y tracks, or
  0.63 um over two X tracks, clear of the SE and seb tracks and of its neighbours' gate
  contacts.
- **Why 13 sites did not close here.** With the SE inverter, the mux, C1 (its output next
  to L) and four input pins in 2.58 um, every arrangement drawn or worked through failed
  by 0.01 to 0.1 um at one of: the SE contact between the seb wall and the next gate
  (0.215 either side), D's contact between a split column (0.43 away, poly present at the
  same height) and mx, mx's join column after the far split column, or CLK's second
  access point beside C1's output wall. Each of these is solved by about 0.5 um more in
  the bottom row (14 sites), which is where the next attempt should start unless a mux
  with fewer crossings is found.

## Rules measured here (Magic full DRC on the trial skeletons)

- A poly contact needs 0.235 um to p diffusion (licon.9 with psdm.5a), 0.19 to n
  diffusion: with a W 0.42 p strip starting at 2.09 the highest contact centre in the gap
  is 1.77.
- li must enclose a licon by 0.08 on two opposite sides (0 on the others): a horizontal
  strap is 0.33 x 0.17, so two contacts 0.43 apart cannot both have horizontal straps.
- Diffusion must enclose a licon by 0.06 on two opposite sides: contacts at a strip's end
  sit at y 0.295 (n) rather than 0.275.
- li may run over diffusion and poly anywhere; only contact straps and other li count.
  With straps kept at the strip edges, the routing height of a row is the whole space
  between the straps, not only the gap between the strips.

## Trial skeletons

Drawn with the project's own procedures in a scratch folder (not committed): the aligned
13-site floorplan (bottom: SE inverter, mux, C1, core A1, C2; top: SO, Q, S2, core, M2
twisted) and a 14-site variant; both device skeletons are clean in Magic's full DRC
between taps and in the abutment array. No routing was completed.

## Sizing

`cells/og_sdfso_4/sizing/` holds the bench and a candidate that beats sdfxtp_4 on its
schematic by 11-23 %, with the warning that v0's resistance added 13-37 %. The candidate's
transmission gates and M2 at n 0.65 / p 1.0 make the core strips as tall as the Q
fingers, which removes the centre routing space the aligned cores rely on; the layout
will have to trade some of that margin for routing room (kit sizes: transmission gates
n 0.36 / p 0.42, master inverter n 0.64 / p 0.75).
