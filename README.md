# OGLE — Oversize Gated-scan Library Extension

Double-height (5.44 um, two `sky130_fd_sc_hd` rows) scan flip-flops for SkyWater SKY130 that
drop into hd rows. Each cell has a separate scan-out pin SO, so the scan chain stays off the
functional Q net, and its pins are spread over both rows. The central cell is `og_sdfso_4`:
positive-edge scan flop, next state `SE ? SI : D`, Q of drive 4, SO a separate small buffer.

## Two commands on a fresh machine

    make all     # the library's views, its Liberty at every corner and the routed test block
    make test    # the test stages (tests/run); the last line is "N passed, N failed"

CI runs `.ci/run`, which installs what it needs, prints `UNMET.md` and calls `make test`.

## What is where
- `template.rules` — the one rule table (site, rails, wells, devices, drawing rules);
  `corners.rules` — the corners and their RC. Every script reads them through
  `common/rules.tcl` or `common/rules.py`; no number is retyped elsewhere.
- `cells/<cell>/` — one folder a cell: the hand-placed `.mag` (the source), the drawing
  script that reproduces it, the hand-written schematic `.spice`, the Verilog model `.v`,
  the datasheet and design notes.
- `magic/` — drawing procedures, views (GDS, LEF, CDL, LVS and R+C netlists), DRC contexts.
- `char/` — ngspice characterisation into Liberty; `lib/` — the committed Liberty files.
- `lef/ogle.lef` — the committed library LEF (site `ogle2h` and the macros).
- `block/` — the test block: Yosys, OpenROAD (`initialize_floorplan -additional_sites`),
  OpenSTA, sign-off (merged GDS, KLayout DRC, Magic/netgen LVS, AR_met2).
- `checks/` — QA checks (template, LEF, XOR against the kit, and the kit's derived layers of
  SKY130 design rules, Table C3, computed by Magic), LVS and DRC wrappers,
  model/SPICE co-simulation, the independent cross-check bench and the comparison report.
- `tests/` — the runner and its stages: `1_physical` (cells and routed block), then
  `2_timing` (Liberty arcs, model, cross-check); `tests/cases/` holds inputs the project
  writes itself, `tests/fixtures/` files taken from elsewhere: byte-for-byte copies of the
  reference documents the project cites (SKY130 Process Design Rules, Layers Reference,
  Table C3), which `make fixtures` copies from the reference folder beside the repository
  (`tests/fixtures.list` names each by title; test 24 compares them).
- `UNMET.md` — the one list of figures not yet met; no release while it holds a row.
- `reports/` — short committed reports (comparison with `sky130_fd_sc_hd__sdfxtp_4`).

## Tools
Magic, netgen, KLayout (with `$PYTHON_EXE` holding its Python module), ngspice 45, Yosys,
OpenROAD, OpenSTA and Icarus Verilog are used where the machine has them; the kit is
`$PDK_ROOT/$PDK` (sky130A). The cross-check bench also needs numpy in `$PYTHON_EXE`
(`.ci/run` installs it from pip where it is missing). Nothing of theirs is copied into the repository. A run against
any other kit stops with a message naming it `nokit`. `.ci/run` reads `PDK_ROOT`, `PYTHON_EXE`
and `FLOW_HOME` (the ORFS flow scripts, whose sky130hd RC settings the block flow reads) from
the environment, and where one is not set falls back to where the `chip` machines keep it.

## Status
See `UNMET.md`. The v1 layout of og_sdfso_4 is 13 sites wide (5.98 x 5.44 um), clean in DRC
and LVS, and routes in the block; it still joins some stages with met1 (an `UNMET.md` row),
and its figures against `sky130_fd_sc_hd__sdfxtp_4` are in `reports/` (each worse one is a
row). The design notes are in `cells/og_sdfso_4/DESIGN.md`, the device sizes and the bench
that compares them with sdfxtp_4 in `cells/og_sdfso_4/sizing/`, the floorplan studies in
`studies/`, and the wider v0 layout in git history. `UNMET.md` also lists every id of the
specification that is not built yet.
