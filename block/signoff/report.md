# Block sign-off report (og_block)

Written by `make signoff_report` (block/signoff.mk) from one run: DEF sha256 4c0c0e1e13f9e304,
kit sky130A, KLayout 0.30.8, Magic 8.3.629, DRC threads 1.
OGLE views: LEF lef/ogle.lef, GDS $(BUILD)/cells/og_sdfso_4/og_sdfso_4.gds, schematic cells/og_sdfso_4/og_sdfso_4.spice.
Gates (tests/1_physical/40, 42): DRC items = 0, LVS unique match. AR_met2 is reported only.

| step | result | wall time (s) |
| --- | --- | --- |
| merged GDS (merge_gds.py) | top og_block instances 4026 cells 45 | 0.3 |
| DRC, kit deck sky130A_mr.drc, feol beol offgrid | drc: 0 items | 7.0 |
| Magic extraction of the merged GDS | 88908 bytes of SPICE | 2.5 |
| netgen LVS against the routed Verilog | LVS PASS: Final result: Circuits match uniquely.; top: devices 316/316, nets 397/397 (layout/reference) | 0.7 |
| AR_met2_A / AR_met2_B (ar_met2.py) | see below | 0.4 |
| test 40_block_drc | pass | 7 |
| test 41_drc_cases | pass | 26 |
| test 42_block_lvs | pass | 2 |
| test 43_merge_stable | pass | 0 |
| test 44_ar_met2 | pass | 1 |

## Met2 net area ratios (not a pass mark)

Definitions: SKY130 design rules, Table C3 (Layers Definitions), rows AR_met2_A, AR_met2_B,
met2GroundOrFloat, met2GroundOrFloatVia; ratio = AREA(via2) / (2*AREA(met2) + PERIMETER(met2)*0.35).
How the table is read (connectivity at via2 etch, per-polygon classes, sums per routed net) is
written at the top of block/signoff/ar_met2.py. "Past" a threshold means inside the derived
layer: AR_met2_A >= 0.05, AR_met2_B <= 0.032; the worst value is the extreme on that side.

```
ar_met2: og_block nets_with_met2 379
AR_met2_A nets 3 max 0.002621 (si[1]) min 0.001375 count_ge_0.05 0
AR_met2_B nets 1 min 0.064605 (VGND) max 0.064605 count_le_0.032 0
```
