# Verilog model of og_sdfso_4 and its match with SPICE

## Model (`cells/og_sdfso_4/og_sdfso_4.v`)
- On a CLK rise the state takes `SE ? SI : D`; Q and SO show the state. Power pins behind
  `USE_POWER_PINS` (awake only with VPWR=1, VGND=0). An unknown SE gives a known state
  where D = SI.
- The part between the `BEGIN/END generated` lines is written by `char/specify.tcl`
  (`make specify`) from `lib/ogle__<corner>.lib`, or from a stand-in until that exists:
  CLK->Q, CLK->SO rise/fall, `$setuphold` of D, SI, SE (data rising: `rise_constraint`,
  falling: `fall_constraint`), `$width` of CLK high/low (`min_pulse_width`).
- Table point (`cosim.rules`): input transition 0.10 ns (20-80 %) on every input, load
  Q 0.010 pF, SO 0.003 pF; bilinear interpolation, no extrapolation, rounded to 1 ps.
- Corners: the first corner of `corners.rules` (tt_025C_1v80) is the default;
  `` `define OGLE_CORNER_ss_100C_1v60`` selects ss. No SDF needed.
- Icarus 13 reads `$setuphold`/`$width` but does not check them (it warns "Timing checks
  are not supported" and makes the delayed signals plain copies). Under `__ICARUS__` the
  model checks the same specparams itself (a data change inside (rise - setup,
  rise + hold) or a short CLK pulse sets the state to X with a message). No define
  leaves these checks out alone (the kit's hd models have none either: their defines are
  `USE_POWER_PINS`, `FUNCTIONAL`, `NO_PRIMITIVES`, `UNIT_DELAY`); test 22 shows the
  cases going wrong on a copy with the checks compiled out. With a negative hold limit Icarus still
  samples the new value for a change between rise + hold and rise (no delayed signals).
- `yosys read_verilog -specify` rejects the 9-argument `$setuphold` (so does it the kit's
  models); plain `read_verilog` and `read_slang` read the model.

## Co-simulation (`make cosim`)
`stimulus.tcl` (seed and sizes in `cosim.rules`) writes one event list; `deck.tcl` turns
it into ngspice ramps (50 % points at the event times) and `cosim_tb.v` applies it to the
model in Icarus (`-gspecify`, power pins). Q and SO are sampled 1.25 ns after each nominal
CLK rise in both; `compare.tcl` lists mismatches by cycle in `report.txt`.
- 240 cycles of 5 ns: capture (SE=0), shift (SE=1), hold with CLK low and hold with CLK
  kept high while D, SI, SE move three times. Refused if short of the coverage rules.
- Netlist: `COSIM_NET=sch` (hand schematic, default now) or `rcx`
  (`build/cells/og_sdfso_4/og_sdfso_4.rcx.spice`); results in `build/cosim/<net>/`.
- Damaged copies, checked at the first corner: `damage_swap_d_si.tcl` (D and SI swapped
  on the `.subckt` line; the testbench keeps the undamaged port order) and
  `damage_cut_so.tcl` (gates of the MOSFETs with a diffusion on the SO net, including
  nodes joined to SO by resistors, moved to a node tied to VGND).

## Tests (tests/2_timing)
20 specify section = Liberty, 21 truth table, 22 timing checks fire, 23/24 model = SPICE at
tt/ss, 25 damaged netlists caught, 26 damage scripts on both netlist styles, 27 stimulus
coverage limits. Cases in `tests/cases/cosim/`.
