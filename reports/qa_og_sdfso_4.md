# og_sdfso_4: QA checks on the kit's derived layers

Each check computes a derived layer of SKY130 design rules, Table C3 (Layers Definitions), with Magic (checks/qa/derived.tcl; the layers are the output style of checks/qa/table_c3.cifout) on the cell as built from its committed .mag. Written by `make qa-derived-report`; tests/1_physical/27_qa_derived.sh checks that it is current.

| check | Table C3 | verdict | figures |
| --- | --- | --- | --- |
| Q1 | rows gate, nfet, pfet | PASS | gate regions 42: nfet 21 (schematic 21), pfet 21 (schematic 21) |
| Q3 | row isolated_tap | PASS | isolated_tap in the cell: 0 (taps of the cell's own: 0) |
| Q4 | row poly_licon1 | PASS | licon1 cuts 74: poly_licon1 16, of poly contacts 16; findings 0 |
| Q6 | row floating_met* | PASS | metal regions 7 in 6 nets, floating 0, exceptions 0 |
| Q2 | rows source_diffusion, drain_diffusion | UNMET | rail diffusions that are source_diffusion: 0 of 16; source_diffusion off the rails: 0; source 0, drain 50 of 50 |
| Q5 | row routing_terminal | PASS | every signal pin's routing_terminal non-empty with >= 2 on-grid access points: CLK 2, D 2, SE 2, SI 2, Q 2, SO 2 |

Findings and context:

- Q3 context: tapped context: the kit's tap cells give 8 tap regions outside the cell, 8 of them isolated_tap (not judged)
- Q2 finding: diffusion at (0.580,0.235;0.950,0.835) (pwell) on rail VGND is drain_diffusion: abuts no tap of its well
- Q2 finding: diffusion at (2.715,0.235;2.995,0.655) (pwell) on rail VGND is drain_diffusion: abuts no tap of its well
- Q2 finding: diffusion at (5.055,0.235;5.395,0.885) (pwell) on rail VGND is drain_diffusion: abuts no tap of its well
- Q2 finding: diffusion at (5.055,1.485;5.395,2.485) (nwell) on rail VPWR is drain_diffusion: abuts no tap of its well
- Q2 finding: diffusion at (0.580,1.680;0.950,2.485) (nwell) on rail VPWR is drain_diffusion: abuts no tap of its well
- Q2 finding: diffusion at (2.715,1.845;2.995,2.485) (nwell) on rail VPWR is drain_diffusion: abuts no tap of its well
- Q2 finding: diffusion at (0.550,2.955;0.875,3.955) (nwell) on rail VPWR is drain_diffusion: abuts no tap of its well
- Q2 finding: diffusion at (1.455,2.955;1.735,3.955) (nwell) on rail VPWR is drain_diffusion: abuts no tap of its well
- Q2 finding: diffusion at (2.315,2.955;2.595,3.955) (nwell) on rail VPWR is drain_diffusion: abuts no tap of its well
- Q2 finding: diffusion at (3.175,2.955;3.515,3.955) (nwell) on rail VPWR is drain_diffusion: abuts no tap of its well
- Q2 finding: diffusion at (5.580,2.955;5.845,3.595) (nwell) on rail VPWR is drain_diffusion: abuts no tap of its well
- Q2 finding: diffusion at (0.550,4.555;0.875,5.205) (pwell) on rail VGND is drain_diffusion: abuts no tap of its well
- Q2 finding: diffusion at (1.455,4.555;1.735,5.205) (pwell) on rail VGND is drain_diffusion: abuts no tap of its well
- Q2 finding: diffusion at (2.315,4.555;2.595,5.205) (pwell) on rail VGND is drain_diffusion: abuts no tap of its well
- Q2 finding: diffusion at (3.175,4.555;3.515,5.205) (pwell) on rail VGND is drain_diffusion: abuts no tap of its well
- Q2 finding: diffusion at (5.580,4.745;5.845,5.205) (pwell) on rail VGND is drain_diffusion: abuts no tap of its well
- Q2 context: diffusion regions of the cell 50: source_diffusion 0, drain_diffusion 50; taps in the tapped context 8
- Q5 context: CLK on li1: 2 pin shape(s), terminal non-empty, 2 on-grid access point(s) (5.750,3.910) (5.750,4.250)
- Q5 context: D on li1: 2 pin shape(s), terminal non-empty, 2 on-grid access point(s) (1.610,1.190) (1.610,1.530)
- Q5 context: SE on li1: 2 pin shape(s), terminal non-empty, 2 on-grid access point(s) (1.150,0.510) (2.070,0.850)
- Q5 context: SI on li1: 2 pin shape(s), terminal non-empty, 2 on-grid access point(s) (2.530,1.190) (2.530,1.530)
- Q5 context: Q on li1: 2 pin shape(s), terminal non-empty, 2 on-grid access point(s) (1.150,4.250) (1.610,4.250)
- Q5 context: SO on li1: 2 pin shape(s), terminal non-empty, 2 on-grid access point(s) (0.230,4.250) (0.230,4.930)
