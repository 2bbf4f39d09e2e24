# Cross-check of the og_sdfso_4 Liberty

An ngspice bench written apart from the characteriser (`char/`): its own stimulus, its own
measurements, no shared code except the rule readers in `common/`. It re-simulates the cell on
the R+C extraction at the index points of the committed `lib/ogle__<corner>.lib` and compares.

    make -j2 crosscheck              # build/crosscheck/<corner>/measured.json (part of stage2)
    tests/run 2_timing               # 30, 31: compare; 32: failing cases; 33, 34: report
    make xc-report                   # rewrite reports/og_sdfso_4_vs_sdfxtp_4.md and its UNMET rows
    python3 checks/crosscheck/compare.py build/crosscheck/tt_025C_1v80/measured.json lib/ogle__tt_025C_1v80.lib

Development of the bench without the extraction or a Liberty to check: run its parts by
hand on the schematic against a stand-in Liberty, in a scratch folder of your own. Nothing
under build/crosscheck is written, and neither the build nor the tests have a switch that
takes a stand-in:

    d=$SCRATCH/xc; c=tt_025C_1v80; py=${PYTHON_EXE:-python3}; mkdir -p $d
    $py checks/crosscheck/standin.py skeleton $c $d/skeleton.lib
    $py checks/crosscheck/measure.py $c $PWD/cells/og_sdfso_4/og_sdfso_4.spice $d/skeleton.lib $d/measured.json
    $py checks/crosscheck/standin.py fill $d/skeleton.lib $d/measured.json $d/standin.lib
    $py checks/crosscheck/compare.py $d/measured.json $d/standin.lib
    $py checks/crosscheck/cases.py $d/measured.json $d/standin.lib tests/cases/crosscheck $d/cases

The skeleton (`standin.py skeleton`) holds every entry type with values 0; `fill` puts this
bench's results in. It proves only the reading, comparing and the cases. The tests refuse a
measurement that was not made on `build/cells/og_sdfso_4/og_sdfso_4.rcx.spice`.

## Files

| file | does |
| --- | --- |
| `bench.py` | ngspice over a pipe (one session a corner), PWL stimulus, crossings and integrals |
| `measure.py` | chooses the points from the Liberty, runs the bench, writes `measured.json` |
| `entries.py` | where a figure lives in a Liberty (locators), units |
| `liberty.py` | Liberty reader/writer, tables at exact index values, `when` conditions |
| `compare.py` | one Liberty against `measured.json`; exit 1 on any miss |
| `mutate.py`, `cases.py` | the test cases of `tests/cases/crosscheck/*.case` |
| `standin.py` | skeleton and stand-in Liberty (development by hand, above) |

## What is simulated and how

- Thresholds, slew derating and units are read from the Liberty being checked. Inputs are linear
  ramps whose lower-to-upper threshold time is the table transition times the derate.
- **Q <- CLK, every point, at every corner** of cell_rise, cell_fall, rise_transition,
  fall_transition: one run a (transition, load) point clocks Q up (edge 2) and down (edge 3);
  delay from CLK's input threshold to Q's output threshold, transition between the slew
  thresholds / derate. SO carries the smallest SO load. **SO <- CLK**: the four tables at their
  middle point.
- **Setup and hold** of D (rise and fall constraints) at the middle point of each table, Q load
  = the smallest Q load of the delay table: a search to 0.25 ps (below) of the D-to-CLK
  separation at which Q still reaches the captured value with CLK->Q no more than 10% above its
  value with a long margin. Setup: D moves before the edge; hold: D moves back after the edge.
- **Minimum pulse width** high (rise_constraint) and low (fall_constraint) at the smallest CLK
  transition, same 10% push-out criterion, D settled before the pulse (high pulse: D moves
  while CLK is low; low pulse: while CLK is high), the larger of the widths that capture a 1
  and a 0 (they differ: 0.14 against 0.17 ns low at tt on the schematic); a pulse narrower
  than the full ramp is not tried (at slower transitions the result is the ramp itself, as in
  the kit's tables).
- **Pin capacitance** of CLK, D, SE, SI: charge delivered by the pin's source over the full
  swing / VDD at 0.1 ns, largest over the 8 states of the other inputs (CLK with D, SE, SI
  static so that Q does not change). `capacitance` is compared with the largest (rise+fall)/2.
- **Internal power**: energy drawn from VPWR and VPB over the clock edge's window (from the
  start of its ramp to the start of the next clock ramp). Leakage is not subtracted (under
  1e-4 fJ a window); D moves just after the falling clock ramp so that its own energy has
  settled before the window opens (a D change 0.55 ns before a 2.5 ns clock ramp, and a
  "quiet" current read from that tail, cost 10 fJ at 1.5 ns). The CLK pin's own rise_power / fall_power: clock runs in which Q does not change,
  at every slew of its table. The CLK->Q arc: the **event energy** as a timing tool adds it up,
  CLK rise_power + Q rise/fall_power (+ SO's, if the Liberty has SO internal_power), against the
  supply energy of the clock edge that moves Q, less the load energy. The sum of the rising and
  falling events is compared at every point of Q's power table (it does not depend on how a
  characteriser splits C V^2 between the edges); each edge alone at the smallest load, with
  half C V^2 added to its tolerance for that split.
- **Leakage** of all 32 states (CLK, D, SE, SI, Q; Q clocked in first), by a 1 ms transient with
  gear integration and gmin = 1e-18 so that stack nodes settle and gmin does not count (at the
  default gmin = 1e-12 the tt leakage comes out 3x too high; 1e-15 vs 1e-18 differ by 0.3%,
  0.1 ms vs 1 ms by 0.05%). Each leakage_power group is compared with the mean of the states
  its `when` holds for; cell_leakage_power with the mean of all 32.

An entry type the Liberty lacks (no SO arc, no CLK internal_power, no setup table, no pulse
width, no leakage) becomes a figure "... (missing)" that compare.py reports as FAIL. Table
variables are recognised by role (a transition, the constrained pin's transition, a load), and
the pulse width may be a min_pulse_width table or the pin attributes min_pulse_width_high/low.

## Tolerances

| kind | allowed difference | why |
| --- | --- | --- |
| delay, transition, setup, hold, pulse width | 5% or 2 ps, the larger | the specification's G7; catches a factor 2, swapped rise/fall where they differ by more (Q at large loads: 1.7 against 1.2 ns), and min for max (hold of the other D edge: -0.20 against -0.32 ns at tt) |
| capacitance | 10% or 0.05 fF | full-swing charge is independent of slew (0.01-0.5 ns: < 0.1%), rise and fall differ < 1%; a 20-80% window method would differ by 9% at 0.1 ns. States differ by 23% (D not selected: 1.33 against 1.73 fF on the R+C netlist), D and SE by 2.4x: both caught |
| internal energy | 10% or 0.5 fJ (+ C V^2/2 for one edge alone) | two benches with one convention agree to ~1% on the schematic (step 0.25x-40x changed energies < 1.5%); on the R+C netlist the committed tt Liberty is within 7% at worst; CLK rise and fall differ by 15-50%, so a factor 2 is caught, and a swap where they differ by more than the tolerance |
| leakage | 10% or 0.1 pW | the DC value is converged to 0.3% (above); states differ by 2x (Q=0 against Q=1) |

## Run time (one core a corner)

CPU seconds of the bench and its ngspice (`measured.json`: `cpu_seconds`, and `sections` with
seconds, CPU seconds and runs of each part; "before": the `seconds` of the unchanged bench, one
busy core); on a shared machine they move with its load, by up to 20% (40 to 49 s a corner
now, 573 to 700 s before for the whole ss arc). Each run: `$PYTHON_EXE
checks/crosscheck/measure.py CORNER build/cells/og_sdfso_4/og_sdfso_4.rcx.spice
lib/ogle__CORNER.lib OUT.json` on the extraction and Liberty of commit a076f75, with the bench
of that commit (before) and of the commit that adds this section (now).

| netlist, points | tt | ss |
| --- | --- | --- |
| R+C extraction (layout v1), committed Liberty, before | 284 s, 245 runs: Q<-CLK 49 points 185 s, constraints 56 s (124 runs), capacitance 22 s, clock pin and SO 14 s, leakage 3.5 s | 309 s, 210 runs with Q<-CLK at 3x3 (118 s, 11 runs), constraints 135 s (126 runs); with all 49 points 573 s, 254 runs (Q<-CLK 390 s) |
| same, now: all 49 Q<-CLK points at both corners | 41 s, 193 runs: Q<-CLK 19 s, constraints 13 s (72 runs), capacitance 3.7 s, leakage 2.7 s, clock pin and SO 1.7 s | 41 s, 201 runs: Q<-CLK 18.5 s, constraints 14 s (79 runs), capacitance 3.4 s, leakage 2.6 s, clock pin and SO 2.0 s |
| schematic, stand-in indices (7x7 up to 1.5 ns, 0.5 pF), now | 26 s, 202 runs (before: 143 s, 215 runs) | 26 s, 196 runs (before: 145 s) |

`make -j2 crosscheck` runs the two corners side by side: under a minute. The tests themselves
(compare, cases, report) take a few seconds.

### Which points, and why they are enough

The specification asks for one point of every Liberty entry type and one whole arc at every
corner, close enough to catch a factor of 2, a swapped edge or sense, and min for max. No point
was dropped to reach the time (321 figures a corner, as before at tt; ss had 117 with 3x3):

- the whole arc is Q<-CLK, all 7x7 points of cell_rise, cell_fall, rise_transition and
  fall_transition at both corners; one run a point gives the four, and Q's event energy at
  every point of its power table comes from the same runs;
- one point or more of every other entry type: SO<-CLK's four tables, setup and hold rise and
  fall of D (the middle point), pulse width high and low (the smallest clock transition), CLK
  internal power at each of its 7 slews (1.7 s: the swap of rise and fall is caught where they
  differ), capacitance of the 4 pins as the largest over the 8 states of the other inputs
  (the largest is the definition, and the min-for-max case needs the state that sets it), and
  leakage of the 32 states (2.7 s: each `when` group is a mean over its states).

The time came from the steps, the search and the simulator's set-up, not from the points.

### Steps and run lengths

- **Step.** Before, the step was capped at a tenth of the fastest ramp, about 2 ps, over runs of
  10 to 55 ns: 5,700 to 30,000 steps a run, most of them where nothing moves. Now ngspice's
  truncation-error control sets the step (trtol 0.05, far below its default of 7; 0.1 for the
  trials of a constraint search), capped at 200 ps where nothing moves: 300 to 1,300 steps a
  run (`TRTOL`, `TRTOL_SEARCH`, `TMAX` in bench.py).
- **Is it enough.** Against runs with the step capped at 0.25 ps (tt and ss, the fastest and
  slowest clock, the smallest and a middle load): delays and transitions within 0.15 ps at
  trtol 0.05, once output crossings are read on a cubic through the four points around them
  (linear interpolation between these steps is off by up to 0.5 ps in a 30 ps transition;
  clock crossings stay linear, the source is piecewise linear). The 2 ps-step bench was itself
  0.02 to 0.09 ps from the 0.25 ps runs. At trtol 0.1 transitions were within 0.25 ps, and the
  clock pin's energy at a 1.5 ns clock 0.8% from the 2 ps runs (0.34% at 0.05); at trtol 1 a
  setup moved by 2 ps and a hold by 4 ps, so the search keeps 0.1 (its results are within
  0.8 ps, 0.12%, of the 2 ps bench's).
- **Integrals.** An energy or charge window, and each 0.2 ns settling check, begins and ends on
  a step: a steady input gets a PWL corner (its value unchanged) there, a breakpoint. Part of a
  200 ps step, interpolated, carries the step-to-step swing of a current under the trapezoidal
  rule: up to 1 fJ in a 0.2 ns check, which failed the settling check on the schematic.
- **Run lengths.** With these steps a quiet nanosecond costs 5 steps and an event (a clock ramp,
  a D move, with the settling after it) 60 to 280: the time goes to the events, not to the
  length. So the three clock cycles and the settle times stay as they were (the energy windows
  with them: a longer first clock-high time was tried and moved the large-load event energy at
  ss by 1%). A run now
  stops where the last clock fall begins, after which nothing is read, and the arc's check that
  Q and SO have settled is, for a slow clock, 0.25 ns before the clock starts to fall (it was a
  whole ramp before its midpoint: with a 5 ns clock at ss, before Q had moved, and 6 points
  were run again with twice the settle time).
- **Constraint search.** The resolution stays 0.25 ps (the result is the passing end of a
  bracket no wider than that, as with the bisection). Each trial is placed where the push-out
  (delay over the long-margin delay, less 1) reaches 10%, on a secant of its logarithm through
  the two trials nearest to 10%, then 0.45 of the resolution beyond, so that two trials close
  the bracket; the middle when the trials say nothing (push-out under 0.5% or no capture), or
  when two trials did not halve the bracket. The bracket's ends (-0.5 and 1 ns; for a pulse,
  its ramp and 1 ns) are run only when the trials need them. 124 runs became 72 at tt, 126
  became 79 at ss.
- **Simulator.** KLU instead of ngspice's default sparse solver (the same results to 1e-20 s,
  a quarter less CPU), and only the kit's FET models: the corner's `.param` lines, parameter
  files and global and FET model files instead of its whole section (4 of the 4.5 CPU-s of a
  start went to BJTs, diodes, resistors, capacitors and legacy cells; nothing else in the
  section defines nfet_01v8 or pfet_01v8_hvt, and the results are bit for bit the same). A
  netlist with any other device gets the whole section.
- **Waveform output** (wrdata of 12 vectors, read with numpy) is under 3% of a run at these
  step counts, and was left as it is.

Against the 2 ps bench on the same netlist and Liberty, every figure at both corners is within
0.34% or 0.8 ps, at most 4.6% of its tolerance: delays and transitions 0.24% (0.09 ps of a 38 ps
transition at ss) or 0.56 ps (0.04% of a 1.4 ns delay), setup, hold and pulse width 0.78 ps
(0.12%, ss hold fall), energy 0.34% (CLK rise_power at a 1.5 ns clock, tt), capacitance 0.05%,
leakage 0.16%. compare.py passes at both corners and every case of tests/2_timing/32 fails or
passes as before.

## Results on layout v0 (committed Liberty, R+C extraction)

- tt_025C_1v80, 321 figures, all within tolerance. Largest: the CLK->Q event energy of a
  falling Q at the smallest load and fastest clock (Liberty 6% below this bench, 0.61 of the
  allowance); setup fall 2%; every delay and transition < 1%; capacitance < 0.5%; leakage < 0.1%.
- ss_100C_1v60, 117 figures, all within tolerance. Largest: CLK rise_power at 5 ns (3.6%),
  setup fall at (2.5, 2.5) ns (1.7%).
- Bugs this comparison found in this bench before it agreed (each a difference of 10-25%):
  pulse width taken for capturing a 1 only; a quiet current read from the tail of the last
  event; D's event at ss leaking into the next clock edge's energy window.
