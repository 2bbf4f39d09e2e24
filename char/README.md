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
| 18 | simulation budget: counts of this build against `budget` in cells.rules, and its cases |

## Cost: `make char-bench`

    make char-bench                                  # tt_025C_1v80
    make char-bench CHAR_BENCH_CORNER=ss_100C_1v60

characterises og_sdfso_4 at one corner in `build/char-bench/<corner>/`, prints its cost per
part (`char/bench_table.tcl` on the run's `run.info`: CPU seconds of the ngspice session and
the characteriser, read from /proc at the end of each part; simulations; transient time
points, ngspice's `length(time)` of each run) and compares its Liberty with the committed
one (`lib_compare.tcl`). It is a benchmark, not a test: seconds depend on the machine. What
CI holds fixed are the counts (test 18: simulations, time points and cross-check runs per
cell and corner against the `budget` row of `cells.rules`).

Run on the v1 extraction (commit 9b5519d with this benchmark's instrumentation, which changes
no simulation), one corner a process, other work on the machine's other cores; both Liberty
files byte-identical to the committed ones:

| part | tt CPU s | sims | time points | ss CPU s | sims | time points |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| deck and models | 3.3 | 0 | 0 | 3.4 | 0 | 0 |
| clock pin energy | 2.3 | 14 | 5543 | 3.4 | 14 | 9153 |
| CLK->Q tables | 17.6 | 98 | 40050 | 24.2 | 98 | 54171 |
| CLK->SO tables | 12.7 | 84 | 28035 | 15.7 | 84 | 34860 |
| setup D | 11.6 | 85 | 23893 | 28.5 | 117 | 59934 |
| hold D | 7.8 | 68 | 15077 | 23.4 | 109 | 46639 |
| setup SE | 18.4 | 144 | 33954 | 39.4 | 183 | 78979 |
| hold SE | 21.8 | 172 | 39605 | 40.4 | 194 | 80989 |
| setup SI | 8.2 | 64 | 15497 | 22.5 | 101 | 43577 |
| hold SI | 8.5 | 71 | 15951 | 19.9 | 88 | 39810 |
| pulse widths | 3.5 | 26 | 6647 | 6.7 | 35 | 14006 |
| pin capacitance | 3.9 | 32 | 7657 | 2.8 | 32 | 5296 |
| leakage | 1.2 | 32 | 1952 | 1.2 | 32 | 1952 |
| total | 121.4 | 890 | 233861 | 231.6 | 1087 | 469366 |

The specification's budget (60 CPU-s a cell-corner) is not met: 2x over at tt, 3.9x at ss.
Constraints are 63 % (tt) and 75 % (ss) of the cost: 144 searches a corner (3x3 points, rise
and fall, setup and hold, D, SI and SE in its two sensitising states) of 4.2-5.4 trials each,
at 230-510 time points a trial. Tried on the same extraction, each against the committed
Liberty with lib_compare (1 % or 0.5 ps):

| change | tt CPU s | ss CPU s | figures off by more than 1 % |
| --- | ---: | ---: | --- |
| trial step 0.5 of the output transition (from 0.3) | 102.4 | 183.1 | 0 tt, 3 ss (setup and hold, 1.2-1.4 %) |
| trial step 1.0 of the output transition | 92.2 | 138.2 | 7 tt, 13 ss (up to 42 % on a 2 ps setup) |
| reltol 1e-3 (from 1e-4) | 117.4 | 225.7 | 35 tt, 55 ss |
| trtol 7 (from 1) for the constraints | 117.5 | 220.5 | 1 tt, 3 ss |
| trtol 3 for the constraints | 118.4 | 220.3 | 0 tt, 5 ss |
| trial step 1.0 of the transition, breakpoints every 0.3 of it where the output crosses | 163.2 | 271.1 | 5 tt, 10 ss |
| trials with no step cap but 200 ps, trtol 0.1 (the cross-check's way): 191416 tt, 247990 ss time points | 155.5 | 191.8 | 2 tt, 12 ss |
| the same with trtol 0.05: 215190 tt, 278664 ss time points | 182.8 | 223.1 | 1 tt, 7 ss |

The time points follow the step cap (window over cap), not the error control: trtol moves
them by 1-2 %, and breakpoints add points (ngspice restarts small after each one). Letting
the error control set the step instead (as the cross-check now does) halves the time points
at ss, but moves up to 12 figures by more than 1 % (the trials read the output's crossing
by linear interpolation on coarser points). The last two rows ran on the v1 of commit
a076f75 while the machine was loaded (its own baseline there: 163 CPU-s at tt), so their
seconds are not comparable with the first rows; the time points are. A cheaper
characterisation needs fewer or shorter trials, or a crossing read that stays exact on
coarse points, not a looser simulator.

None keeps every figure within 1 %, so none is in the characteriser. (These runs shared the
machine with each other, so their seconds are comparable only roughly; the counts are exact.)
