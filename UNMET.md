# Unmet figures

One row a figure the library does not yet meet. CI prints this list; no release is cut while it holds a row.

| figure | target | measured | where it comes from |
| --- | --- | --- | --- |
| og_sdfso_4 vs sdfxtp_4: area | <= 30.03 um2 (sdfxtp_4) | 32.53 um2 | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: CLK->Q rise, tt_025C_1v80, 0.05 ns, 0.005 pF | <= 0.3383 ns (sdfxtp_4) | 0.3610 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: CLK->Q fall, tt_025C_1v80, 0.05 ns, 0.005 pF | <= 0.3437 ns (sdfxtp_4) | 0.3456 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: CLK->Q rise, tt_025C_1v80, 0.2 ns, 0.05 pF | <= 0.4830 ns (sdfxtp_4) | 0.5071 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: D setup rise, tt_025C_1v80, 0.05 ns | <= 0.1160 ns (sdfxtp_4) | 0.1491 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: D setup fall, tt_025C_1v80, 0.05 ns | <= 0.2112 ns (sdfxtp_4) | 0.2467 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: D setup rise, tt_025C_1v80, 0.2 ns | <= 0.1305 ns (sdfxtp_4) | 0.1676 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: D setup fall, tt_025C_1v80, 0.2 ns | <= 0.2361 ns (sdfxtp_4) | 0.2766 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: leakage, tt_025C_1v80 | <= 0.0100 nW (sdfxtp_4) | 0.0232 nW | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: D setup rise, ss_100C_1v60, 0.05 ns | <= 0.2645 ns (sdfxtp_4) | 0.2649 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: D setup rise, ss_100C_1v60, 0.2 ns | <= 0.2805 ns (sdfxtp_4) | 0.2823 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 met1 outside the rails | none (met1 only in the rails) | 4 shapes, 1.1786 um2, length 5.925 um (longer sides) | checks/qa/template_check.py |
| og_sdfso_4 Q2 source_diffusion on the rails | every rail diffusion a source_diffusion, no other | 0 of 16, 0 other | checks/qa/derived.tcl |
| og_sdfso_4 characterisation cost, one cell at one corner | <= 60 CPU-s (what keeps CI within 60 minutes on 2 cores (P1) with 14 cells at three corners) | 121 CPU-s at tt_025C_1v80, 232 at ss_100C_1v60 (v1 at commit 9b5519d; constraints are 63-75 %) | char/README.md (make char-bench) |

## Not yet built

One row an id of the specification that is not built and passing yet.

| id | target | state | where it comes from |
| --- | --- | --- | --- |
| C2 og_sdfso_8 | built, every view (V), Liberty content (L), gate (G) and fault (F) passing | not built | specification, C |
| C3 og_sedfso_4 | built, every view (V), Liberty content (L), gate (G) and fault (F) passing | not built | specification, C |
| C4 og_sedfso_8 | built, every view (V), Liberty content (L), gate (G) and fault (F) passing | not built | specification, C |
| C5 og_sdfrso_4 | built, every view (V), Liberty content (L), gate (G) and fault (F) passing | not built | specification, C |
| C6 og_sdfrso_8 | built, every view (V), Liberty content (L), gate (G) and fault (F) passing | not built | specification, C |
| C7 og_sdfsso_4 | built, every view (V), Liberty content (L), gate (G) and fault (F) passing | not built | specification, C |
| C8 og_sdfbso_4 | built, every view (V), Liberty content (L), gate (G) and fault (F) passing | not built | specification, C |
| C9 og_sdfsrso_4 | built, every view (V), Liberty content (L), gate (G) and fault (F) passing | not built | specification, C |
| C10 og_sdfqnso_8 | built, every view (V), Liberty content (L), gate (G) and fault (F) passing | not built | specification, C |
| C11 og_sedfrso_4 | built, every view (V), Liberty content (L), gate (G) and fault (F) passing | not built | specification, C |
| C12 og_sdf2so_4 | built, every view (V), Liberty content (L), gate (G) and fault (F) passing | not built | specification, C |
| C13 og_sedf2so_4 | built, every view (V), Liberty content (L), gate (G) and fault (F) passing | not built | specification, C |
| C14 og_sdfso_16 | built, every view (V), Liberty content (L), gate (G) and fault (F) passing | not built | specification, C |
| N1 og_sdf4so_4, og_sedf4so_4 | four-bit scan banks (one clock buffer, internal chain, one SO) | not built (next release, after the first) | specification, C |
| N2 first-release functions at drive 1 | the C functions at drive 1 for power-sensitive blocks | not built (next release, after the first) | specification, C |
| T5 met1 only in the rails | no met1 outside the rails in any cell | og_sdfso_4 keeps 8.42 um in four links (at most its kit twin's 13.28 um, which the template check holds: rule met1.twin); its figure row is above | specification, T |
| K3 ff_n40C_1v95 | Liberty, co-simulation and block STA at this corner, hold for every cell | not built (only K1 and K2 are characterised and timed) | specification, K |
| L6 og_sdfso_4 internal power of every pin | internal_power on every input (D, SE, SI) as on CLK, Q and SO | none on D, SE, SI | specification, L |
| L3 recovery and removal | recovery_rising and removal_rising of RESET_B and SET_B, their clear and preset arcs to Q and SO | not built: no cell with RESET_B or SET_B yet (C5-C9, C11), and the characteriser has no such arcs | specification, L |
| V7 og_sdfso_4 datasheet | one page with a picture of the layout and the key tables | tables only, no picture of the layout | specification, V |
| B2 trio block | og_sdfso_4, og_sedfso_4, og_sdfrso_4 routed with hd cells, every block check, beside the same block on kit flops | not built | specification, B |
| B3 library block | all 14 cells routed, every block check, beside the same block on kit flops | not built | specification, B |
| R like-for-like og_sdfso_4 vs sdfxtp_4 | the kit twin's own Magic R+C extraction characterised by the project's characteriser, same criteria | not built (the report compares with the kit's Liberty and LEF only) | specification, R |

## Damaged copies that no gate catches

| damage | target | state | where it comes from |
| --- | --- | --- | --- |
| og_sdfso_4: one redundant contact of a rail strap removed (a survivor of a seeded draw of 22 damaged copies, seed 20261217) | caught by a gate, or shown to change nothing the library promises | no gate failed in that draw (not re-run here); a contact that is not the only one of its node changes neither connectivity nor DRC, so no gate is built to see it | seeded damage draw |
