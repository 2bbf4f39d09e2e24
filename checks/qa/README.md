# Library QA checks

Three KLayout-Python checks of a built cell; each prints one `PASS`/`FAIL rule  measured…` line
a rule and exits 0 (all pass), 1 (a rule failed) or 2 (unusable input). Template numbers come
from `template.rules` (`common/rules.py`); GDS layer numbers from the kit's `sky130A.lyp`, by name.

| script | compares | rules |
| --- | --- | --- |
| `template_check.py --gds --netlist --cell` | GDS and LVS netlist with the template | frame, height, width.grid, width.max, areaid, rail0-2, railnet0-2, met1.other, nwell, pin.NAME, device.type, device.w, tap |
| `lef_check.py --lef --built --gds --cell --cell-lef` | committed library LEF with the rebuilt one, the rebuilt macro with the cell LEF Magic wrote, the template and the GDS | lef.equal, lef.macro, site, macro.class/site/symmetry/size, pins.set, pin.NAME, railpin0-2, obs |
| `xor_kit.py --gds --cell` | diff, poly, met1 with every hd kit cell, per row and whole | xor.bottom, xor.top, xor.whole |

Run: `make qa` (reports in `build/qa/`), or the stage-1 tests `tests/1_physical/20_qa_template.sh`,
`21_qa_lef.sh`, `22_qa_xor.sh`, which also run the cases of `tests/cases/qa/*.cases` (a drawn
stand-in and edited copies of it and of the built cell; each case must fail exactly its rules).

UNMET.md: a v0 layout may miss three kinds of template figure, `width.max`, `met1.other`
(internal met1, reported with its length) and `pin.NAME` on the count of access points alone
(at least one, fewer than `pin_access_min`), while UNMET.md records them.
`template_check.py --unmet UNMET.md` prints such a miss as `UNMET` when the file holds its row
exactly as the check writes it
(`| og_sdfso_4 width | <= 13 sites (max_sites_sdfso_4) | 19 sites (8.740 um) | checks/qa/template_check.py |`),
fails it when the measured value differs, and fails `unmet.rows` for a row the run no longer
produces. `make qa-unmet` (`--write-unmet`) rewrites the check's rows. A pin with no access
point, or with a wrong label or net, fails whatever UNMET.md holds. Every other rule is a
hard gate.

Pin criterion (template `pin.NAME`): at least `pin_access_min` (2, the specification's T3)
access points, an access point being a crossing of an li1 X track and an li1 Y track (kit
`tracks.info`) where an mcon-sized square, centred on it, lies inside the li1 of the pin's net
and off met1. That is an on-grid access a router can use: sky130 li1 encloses mcon by 0, and the
square off the rails keeps the access clear of VPWR/VGND. The pin's li1 is all li1 connected to
its label (through li1, licon, poly, source/drain, mcon), the shape Magic writes as the LEF pin.
For scale, of the 1740 li1 signal pins of the kit's single-height hd cells, 1555 have at least
one such access point and 1717 contain a bare crossing point (`inv_1` A and Y meet neither); how
many have two was not counted. The criterion is stricter than the kit, on purpose, since the
cell is drawn to the grid from the start.

Limits: the XOR slides kit cells in x only (rows are fixed in y): at every site step, and at
any grid step where a poly shape of the row is the kit cell's first poly shape moved; kit cells
without diffusion and poly (fill, tap) are skipped. The narrowest double-height kit cells are
6.44 um wide, so `xor.whole` compares nothing for a cell of 13 sites or fewer (its case uses a
14-site stand-in).

## Derived-layer checks (specification Q; Magic Tcl)

`derived.tcl` computes the kit's derived layers of SKY130 design rules, Table C3 (Layers
Definitions) with Magic itself: `table_c3.cifout` is a Magic CIF output style (`qa.mk` splices
it into a copy of the kit's technology, `build/qa/table_c3.tech`) whose layers are the mask
layers as the kit's own GDS style draws them and the derived layers on them; the check writes
them with `cif flat` and groups each layer into regions; nets come from Magic's `select net`.
It runs on the cell as built from its committed `.mag` and, where a definition needs taps, in
its tapped context (the kit's tap cell at each end of both rows, as the DRC gate places them).
Each finding is a `FIND` line, each check a `PASS`/`FAIL`/`UNMET` line with its figures; exit 0,
1 (a check failed) or 2 (it could not run: a missing, empty or garbled input never passes).
A miss prints `UNMET` only while UNMET.md holds its row word for word (`make qa-derived-unmet`
writes the rows). `make qa-derived` runs every cell; `make qa-derived-report` writes
`reports/qa_<cell>.md`; `tests/1_physical/27_qa_derived.sh` runs both with the cases of
`tests/cases/qa_derived/` (damaged copies by `magic/damage.tcl`; each says what it breaks, the
check it is for and its expected end: fail with a named finding, pass, or error).

| check | Table C3 | measure |
| --- | --- | --- |
| Q1 | gate, nfet, pfet | gate regions (one a finger) NOT / AND nwell, equal to the schematic's nfet and pfet counts; a gate beside diffusion of the other implant, or split by the well edge, is named |
| Q3 | isolated_tap | tap regions sharing no edge with diff, in the tapped context; the kit's tap cells' taps are counted (their taps abut no diffusion, so all are isolated_tap) and not judged; one of the cell's own fails |
| Q4 | poly_licon1 | licon1 cuts made as the kit's GDS style makes them (one grid over all contacts, so a cut can straddle a poly and a diffusion contact); a cut touching a poly contact must overlap no (diff or tap) NOT poly, and a poly_licon1 must lie on poly. Magic keeps one type a point of the active plane, so a contact drawn over diffusion replaces it: the miss that can be drawn is the straddling cut of the case |
| Q6 | floating_met* | Magic's extraction of the cell (`extract`, no parasitics): each net with metal area and no area in a diffusion or tap resistance class of the technology is floating; a net named by a port is an exception, named. Magic's `select net` was tried first and rejected: it joined a met1 island one internal unit (5 nm) from a rail to the rail |
| Q2 | source_diffusion, drain_diffusion | regions of diff NOT poly in the tapped context, each with its well and the taps sharing an edge with it; its net from Magic's `select net` started on it. A diffusion the schematic ties to a rail (a rail of the template on a device's source or drain) must be a source_diffusion, and a source_diffusion must be on a rail. The kit's tap cells stand apart from the cell's diffusion, so in its tapped context every diffusion of og_sdfso_4 is a drain_diffusion: its miss (0 of 16 rail diffusions) is a figure row of UNMET.md |
| Q5 | routing_terminal | the pin shapes of each signal pin, as the kit's GDS style writes them (li1.pin, met1.pin: its port label rectangles), AND the drawing, shrunk by half the layer's minimum width (li_width, m1_width): Magic's CIF generator makes no region of a label, so the label rectangles are painted as `comment` on the cell in memory (never saved). A point is on the terminal when a minimum-width square centred on it lies in the pin; the access points are the crossings of the layer's hd tracks (the kit's tracks file) on it. og_sdfso_4's pins are one label square each, centred on a crossing: every terminal is that point, one access point each (UNMET.md rows); a second label square per pin on another crossing inside its li1 meets it (case q5_pins_two_points). Template T3 measures access points on the pin's whole li1 net (the LEF pin), not on the pin shape |

Grid: a terminal that is a line or a point (a pin exactly the minimum width) holds no area, so the style shrinks one grid step (the kit's gdsii gridlimit) less than half the width and a point counts when the grid-step square around it lies in that layer; the same test makes the narrow-pin cases exact to one grid step.

Limits: Q2 takes a diffusion's net from Magic's `select net`, which joins two shapes of one
plane one internal unit (5 nm) apart (seen on met1, the reason Q6 reads Magic's extraction
instead); two diffusions that close are a diffusion spacing error of the DRC gate (G1). Q4 can
only see what Magic can draw: one type a point of the active plane, so a contact painted over
diffusion replaces it, and the miss that can be drawn is a cut straddling a poly and a
diffusion contact. The cases are written for og_sdfso_4's layout through finders (by label,
net and free space), and run on every cell of cells/; a finder that finds no place stops its
case, which then fails.
