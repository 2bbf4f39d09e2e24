# Characteriser: Liberty of the OGLE cells

    make lib                     # build/lib/ogle__<corner>.lib, one ngspice session a corner
    make -j2 lib                 # both corners side by side, one core each
    make lib CHAR_NETLIST=cells/og_sdfso_4/og_sdfso_4.spice    # schematic, development only
    tclsh char/characterise.tcl -corner tt_025C_1v80 -out x.lib -run DIR -netlist og_sdfso_4=NET

Only Liberty made from the R+C extraction (`build/cells/og_sdfso_4/og_sdfso_4.rcx.spice`,
the default of `CHAR_NETLIST`) is committed, as `lib/ogle__<corner>.lib`. The run folder
`build/char/<corner>/` keeps the deck, the ngspice log, the measured figures
(`<cell>.results`, which `-reuse 1` writes out again without simulating) and `run.info`.

## What a cell needs

A row set in `char/cells.rules` (the machinery is generic for positive-edge flops): kit cell
for the indices, clock, data inputs with their Liberty roles, `next_state`, outputs with
their function and the kit cell whose loads they take, and the latch nodes with their level
when the latch holds 1. **The layout must label these nets** (`m1 m2 s1 s2` for og_sdfso_4):
every simulation starts from a DC solution with them held by switches that open at 1 ps,
so a transient covers only the edge it measures. The deck is refused if a net is missing.

## Conventions (read at run time from the kit's hd Liberty of the corner)

- Units, 50 % delay thresholds, 20/80 % slew thresholds, operating conditions, templates:
  the kit's. Inputs are linear ramps whose 20-80 % time is the index value.
- Indices: slew and Q loads from `sky130_fd_sc_hd__sdfxtp_4`; SO takes the loads of
  `sdfxtp_1` (SO is one small inverter); constraint and pulse-width indices of sdfxtp_4.
- Delay: clock threshold to output threshold; transition: 20 % to 80 %. Step: a tenth of
  the expected output transition (kit table estimate); `reltol=1e-4 trtol=1`, one thread.
- Each output's table is measured with the other outputs at their smallest load.
- Internal power (energy, pJ) as the kit: VPWR energy of the event less C V^2/2 of each load
  for both edges. The clock pin's rise/fall_power: clock edges that change nothing (mean over
  the stored value). Q carries the shared energy (less the clock pin's); SO only what its
  load adds (its column at the smallest load is 0): Q + SO + CLK add up to the event.
- Setup and hold (3x3, kit indices): the data edge time at which the Q delay is pushed out by
  10 % (`violation_delay_degrade_pct`) against the delay with data long settled, Q and SO
  at their smallest loads; the worst over the input states that make the pin decide the
  next state (SE: both). Search (`m::search`), at most 16 trials: false position on
  -1/push-out near the boundary, the time the data takes to reach the master node (`m1`)
  to predict the boundary far from it, bisection when neither says anything; stops at a
  2 ps bracket or a trial within 5 % of the criterion. First guesses come from an earlier
  pin's table (same kind and stored value) or the kit's, moved by the offset found at the
  neighbouring point. Against a search to 0.2 ps / 0.5 %: median 0.4 ps, at most 8 ps
  (1 %, ss, 5 ns ramps); tt at most 3 ps. Trials step at 0.3 of the output transition
  (every entry within 1 ps of a tenth) and leave the first 30 % of a ramp of 0.25 ns or
  slower to the DC solution (quasi-static; < 1 ps beyond the search tolerance).
- Minimum pulse width, high and low (min_pulse_width timing of CLK, as sdfxtp_4): same
  criterion; never below the full ramp of the clock (slew / 0.6), as the kit's tables.
- Pin capacitance: full-swing charge / VDD at the middle slew of the index, the largest over
  the states of the other inputs; `capacitance` is the mean of rise and fall.
- Leakage: every state of CLK, D, SE, SI and Q, gmin 1e-18 (1e-15 gives +0.3 %, 1e-12
  triples it), held state released and checked (outputs and latch nodes) before the mean
  current is taken; `cell_leakage_power` is the mean over the states.
- Area: cell width (the `.mag` FIXED_BBOX, else a LEF SIZE, else `max_sites` sites) x 5.44.

## Files

| file | does |
| --- | --- |
| `characterise.tcl` | main: kit indices, the parts in order, writes the Liberty |
| `measure.tcl` | deck, stimuli, one simulation, arcs, energies, caps, leakage, constraint trials and search |
| `ngspice.tcl` | the ngspice pipe (one session; every run alters sources and loads) |
| `cells.tcl`, `cells.rules` | cell descriptions and the flop's logic (next state, sensitising states) |
| `write_lib.tcl` | Liberty writer (fixed format, no dates: byte-deterministic) |
| `liberty.tcl` | Liberty reader for anyone: `lib::read`, `lib::group`, `lib::timing`, `lib::table`, `lib::interp` |
| `lib_compare.tcl` | two Liberty files figure by figure (1 % or 0.5 ps; other kinds a like floor) |
| `lib_check.tcl` | structure against the kit's conventions and cells.rules |
| `cell_width.tcl` | the width used for the area |
| `lib.mk`, `test_corner.sh` | Make rule; body of tests 10 and 11 |

## Tests (stage 2)

| test | checks |
| --- | --- |
| 10, 11 | regenerated (R+C) against committed Liberty, every figure 1 % or 0.5 ps |
| 12 | lib_compare cases: 0.9 % off passes, 1.1 % fails, up and down, a halved delay, a missing entry, 0.4/0.6 ps on a small time; changed copy on either side |
| 13 | determinism: tt characterised again, byte-identical |
| 14 | structure of the regenerated and committed Liberty, both corners |
| 15 | lib_check cases: one broken convention each fails, the base passes |
| 16 | liberty.tcl reading and interpolation |

## Run time (one core each, `make -j2 lib`; machine shared with others)

| corner | schematic: runs, s | R+C extraction of layout v0: runs, s | of which setup/hold (R+C) |
| --- | --- | --- | --- |
| tt_025C_1v80 | 910, 71 | 901, 129 | 73 s |
| ss_100C_1v60 | 982, 108 | 962, 200 | 131 s |

(R+C: the v0 extraction with its four latch nets renamed m1 m2 s1 s2 by hand, since the
layout does not label them yet.) Test 13 repeats the tt corner: byte-identical.
