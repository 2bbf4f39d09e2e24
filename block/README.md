# Test block (og_block)

64 `og_sdfso_4` in 4 scan chains of 16 (SO -> SI; Q feeds the logic), with
sky130_fd_sc_hd logic from Yosys between them, placed and routed by OpenROAD on
hd rows plus the OGLE double rows, extracted per corner by OpenRCX, timed by OpenSTA.
`make block` builds it into `build/block/`; stage 1 of the tests builds and checks it.

| step | script | output (build/block/) |
| --- | --- | --- |
| OGLE views | the committed `lef/ogle.lef` and `lib/ogle__<corner>.lib`, read by `views_check.tcl` (missing, empty or unparsable: the build stops); others only when given (`views.txt` says which); stand-ins of `standin.tcl` only by `make block-standin` and then given | `views.txt` |
| RTL | `og_block_logic.v` (behavioural), `gen_top.tcl` (chains, structural) | `og_block_top.v` |
| synthesis | `synth.tcl` (Yosys, ABC to hd cells, og_sdfso_4 a blackbox) | `og_block.synth.v`, `synth_stat.txt` |
| P&R | `flow.tcl` (+ `pdn.tcl`, `rails.tcl`, `gates.tcl`) | `og_block.odb`, `og_block.def`, `og_block.metrics`, `og_block.drc.rpt`, `flow.log`, `og_block.spec_flow.txt` |
| netlists | `netlists.tcl` | `og_block.v` (logic), `og_block.pwr.v` (all cells, power pins; LVS) |
| RC | `rcx.tcl`, rules of corners.rules (tt nom, ss max) | `og_block.<corner>.spef` |
| STA | `sta.tcl`, `sta_gate.tcl` | `sta/<corner>.rpt`, `sta/summary.txt` |

The spec is `og_block.sdc` (clock, I/O, derates, limits) with `corners.rules`.
`spec.tcl` reads back what the tools hold; `spec_compare.tcl` compares it with what
`tests/spec_block.py` reads from the specification's tables S and K (its copy in
`tests/fixtures/`).

Gates (`check.tcl` runs them on any database; tests 31-34): pin access (no DRT-0073,
`#stdCellPinNoAp = 0`), detailed-routing violations (TritonRoute checker), rails (every
VPWR/VGND pin shape inside a met1 special wire of its net; pdngen gets the rows without
the double rows, see `pdn.tcl`), placement (check_placement and row orientation).
Test 30 checks the views and the scan chains (`chains.tcl`), 35 the spec, 36 timing.
The tests' small design and damaged cases are in `tests/cases/block/`: each damage script
runs in a copy of `check.tcl` (`check_copy.sh`) or, for the pdngen hazard, in a copy of the
flow with `pdn.tcl` patched (`pdn_keep_rows.sh`); nothing here has a switch for them. A gate that cannot
read its input fails, naming it: the cases `input_*.sh` (there and in `tests/cases/signoff/`)
delete, empty or garble a copy of one input each (`input_cases` in `testlib.sh`).

Other OGLE views: `make block OGLE_LEF=... OGLE_LIBDIR=...`.
