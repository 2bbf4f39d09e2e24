# og_sdfso_4: QA checks on the kit's derived layers

Each check computes a derived layer of SKY130 design rules, Table C3 (Layers Definitions), with Magic (checks/qa/derived.tcl; the layers are the output style of checks/qa/table_c3.cifout) on the cell as built from its committed .mag. Written by `make qa-derived-report`; tests/1_physical/27_qa_derived.sh checks that it is current.

| check | Table C3 | verdict | figures |
| --- | --- | --- | --- |
| Q1 | rows gate, nfet, pfet | PASS | gate regions 42: nfet 21 (schematic 21), pfet 21 (schematic 21) |
| Q3 | row isolated_tap | PASS | isolated_tap in the cell: 0 (taps of the cell's own: 0) |
| Q4 | row poly_licon1 | PASS | licon1 cuts 74: poly_licon1 16, of poly contacts 16; findings 0 |
| Q6 | row floating_met* | PASS | metal regions 7 in 6 nets, floating 0, exceptions 0 |

Findings and context:

- Q3 context: tapped context: the kit's tap cells give 8 tap regions outside the cell, 8 of them isolated_tap (not judged)
