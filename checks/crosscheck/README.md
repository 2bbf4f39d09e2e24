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
- **Q <- CLK, every point** of cell_rise, cell_fall, rise_transition, fall_transition: one run a
  (transition, load) point clocks Q up (edge 2) and down (edge 3); delay from CLK's input
  threshold to Q's output threshold, transition between the slew thresholds / derate.
  SO carries the smallest SO load. **SO <- CLK**: the four tables at their middle point.
- **Setup and hold** of D (rise and fall constraints) at the middle point of each table, Q load
  = the smallest Q load of the delay table: bisection to 0.25 ps of the D-to-CLK separation at
  which Q still reaches the captured value with CLK->Q no more than 10% above its value with
  a long margin. Setup: D moves before the edge; hold: D moves back after the edge.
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

| netlist, points | tt | ss |
| --- | --- | --- |
| schematic, stand-in indices (7x7 up to 1.5 ns, 0.5 pF) | 143 s, 215 runs | 145 s |
| R+C extraction of layout v0, committed Liberty indices | 304 s, 245 runs: Q<-CLK 49 points 199 s, constraints 59 s, capacitance 24 s | 279 s, 216 runs: Q<-CLK 3x3 points 115 s, constraints 113 s |

`make -j2 crosscheck` runs the two corners side by side: about 5 minutes. The tests themselves
(compare, cases, report) take a few seconds.

## Results on layout v0 (committed Liberty, R+C extraction)

- tt_025C_1v80, 321 figures, all within tolerance. Largest: the CLK->Q event energy of a
  falling Q at the smallest load and fastest clock (Liberty 6% below this bench, 0.61 of the
  allowance); setup fall 2%; every delay and transition < 1%; capacitance < 0.5%; leakage < 0.1%.
- ss_100C_1v60, 117 figures, all within tolerance. Largest: CLK rise_power at 5 ns (3.6%),
  setup fall at (2.5, 2.5) ns (1.7%).
- Bugs this comparison found in this bench before it agreed (each a difference of 10-25%):
  pulse width taken for capturing a 1 only; a quiet current read from the tail of the last
  event; D's event at ss leaking into the next clock edge's energy window.
