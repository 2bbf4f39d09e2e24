# Sizing bench of og_sdfso_4 v1

Compares a schematic of og_sdfso_4 with the kit's `sky130_fd_sc_hd__sdfxtp_4` under one
bench, before any layout of the new sizes exists, and holds the sizes chosen for v1
(`candidate.spice`).

## Run

    tclsh cells/og_sdfso_4/sizing/bench.tcl [NETLIST] [-run DIR] [-jobs N]

From the repository root, with `PDK_ROOT` and `PDK` (sky130A) set and ngspice 45 on the
path. `NETLIST` defaults to `candidate.spice` here; `DIR` (decks, ngspice logs, the
netlists with parasitics, one `results` file a cell and corner) defaults to
`build/sizing/run-<time>-<pid>` (git-ignored); `N` ngspice sessions at once, 1 to 3
(default 3), each one thread. It prints the layout budget check (reported, not
enforced), one row per figure and corner, and exits 1 when a simulation fails or a
figure is missing (no value is printed for it).

Run time: 15-20 s wall with 3 sessions (111 simulations for the candidate, 132 for v0's
sizes; 4 ngspice sessions: 2 cells x 2 corners).

## What it does

- Both netlists get the same treatment. The kit's is read from
  `$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/spice` at run time, its ports SCD, SCE renamed
  SI, SE and its internal nets given our names (the map is in the header of `bench.tcl`);
  a run-time check fails if a kit net is left unnamed or if the two cells' device
  connections differ anywhere other than our SO inverter and the order of the SI branch's
  stacks.
- Diffusion on every device terminal (neither schematic has AD/AS/PD/PS): a series node
  inside a stack 0.21 um long (`poly_space`), every other terminal 0.285 um
  (`licon_gate_space + licon_size + licon_diff_enc1`, from `template.rules`); area W x
  length, perimeter 2 (W + length), no sharing between neighbours.
- Wiring: one capacitor to ground per internal net, the total capacitance of that net in
  a Magic C-only extraction of layout v0 (19 sites wide; v1 may be 13, so this is a
  pessimistic allowance for its wires). The same value goes on the kit's corresponding
  net. Values (fF):

  | ckb | ck | seb | mx | m1 | m2 | s1 | s2 | Q | SO (ours) | nd ns pd ps nf1 pf1 nf2 pf2 |
  | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
  | 3.080 | 3.443 | 1.373 | 1.224 | 0.980 | 1.238 | 1.119 | 1.807 | 0.635 | 0.266 | 0.016-0.022 |

  Each value sums every capacitor on the net: to ground, supplies and wells, and coupling
  to other signal nets counted on both sides. Reproduced with:

      git show 0f7fb0f:cells/og_sdfso_4/og_sdfso_4.mag   > $SCRATCH/v0/og_sdfso_4.mag
      git show 0f7fb0f:cells/og_sdfso_4/og_sdfso_4.spice > $SCRATCH/v0/og_sdfso_4.spice
      OG_SRC=$SCRATCH/v0 OG_OUT=$SCRATCH/v0/ext magic -dnull -noconsole \
        -rcfile $PDK_ROOT/$PDK/libs.tech/magic/sky130A.magicrc \
        cells/og_sdfso_4/sizing/extract_v0.tcl </dev/null
      tclsh cells/og_sdfso_4/sizing/wiring.tcl $SCRATCH/v0/ext/og_sdfso_4.c.spice \
        $SCRATCH/v0/og_sdfso_4.spice

  (`SCRATCH`: any folder outside the repository. The layout labels only the ports and
  m1 m2 s1 s2; `wiring.tcl` names the other nets by matching devices to the schematic.)
- Models `libs.tech/combined/sky130.lib.spice` at every corner of `corners.rules`
  (tt 1.80 V 25 C, ss 1.60 V 100 C), through the characteriser's own deck, stimuli,
  thresholds and searches (`char/measure.tcl`, `char/ngspice.tcl`, `char/cells.tcl`).
- Figures: CLK->Q rise and fall at (0.05 ns, 0.005 pF) and (0.2 ns, 0.05 pF); setup of D,
  rise and fall, with clock and data slews both 0.05 ns and both 0.2 ns, by the
  characteriser's criterion (10 % CLK->Q push-out against settled data, SE = SI = 0,
  searched to a 1 ps bracket); CLK->SO rise and fall at (0.05 ns, 0.005 pF), ours only.
  Outputs not measured sit at their smallest load of the kit's index (as the
  characteriser).

## What it does not model

Wire and contact resistance; coupling as coupling (lumped to ground, which under-counts
the anti-phase ck/ckb pair); the real diffusion sharing and v1's own wires; hold, pulse
widths, power, leakage.

Resistance matters. With the same procedures, v0's own extractions at tt give, against
this bench's figure for v0's sizes: CLK->Q (0.05 ns, 5 fF) rise/fall 0.417/0.510 ns
(C-only) and 0.486/0.549 ns (R+C, equal to v0's Liberty) against 0.414/0.482 ns; setup
D rise/fall (0.05 ns) 0.203/0.317 and 0.262/0.396 ns against 0.192/0.327 ns. So the
capacitance estimate is close to v0's layout, and v0's resistance adds 13-17 % to CLK->Q
and 18-37 % to setup. The kit's own R+C extraction is within 0.5-4.3 % of its Liberty
CLK->Q at tt (Tool facts measured on these machines), and this bench puts the kit 3-5 %
above that Liberty. The ratios below therefore hold for a v1 layout whose wiring and
contact resistance is as low as the kit's, not as high as v0's.

## Chosen sizes (`candidate.spice`, 42 devices)

Changes from v0 (W in um, n / p): C1 0.42/0.42 -> 0.5/0.7; C2 0.42/0.42 -> 0.65/0.9;
D branch of the mux MDn, MDn2 0.42 -> 0.65 and MDp, MDp2 0.42 -> 1.0; SI branch MSp,
MSp2 0.42 -> 0.64 (MSn, MSn2 stay 0.42, the kit's); T1 0.42/0.42 -> 0.65/1.0; M2
0.42/0.42 -> 0.65/1.0; T2 0.42/0.42 -> 0.65/1.0; S2 0.42/0.64 -> two fingers of
0.65/1.0 (added XS2nb, XS2pb); Q fingers p 0.94 -> 1.0; SO inverter 0.65/0.94 ->
0.42/0.42. Unchanged: SE inverter, F1, F2, Q fingers n.

Why: the clock inverters trade CLK->Q against setup (C1 at 0.65/1.0 gave CLK->Q ratios
0.75-0.85 but setup up to 0.96); these sizes come from a coordinate search over C1, C2,
T1, T2 and the S2 fingers, minimising the worst ratio (0.886 here). Wider SI devices add
diffusion to mx and slow D (SI branch at 0.65/1.0, C1 at 0.42/0.64: worst D setup ratio
0.918 against 0.856). With 40 devices (one S2 finger of 0.65/1.0) CLK->Q fall stays at
0.97-0.98 of the kit's at tt; a second p finger alone gives a worst ratio of 0.944; both
fingers bring every figure to 0.886 or below.

Side figures at tt (a one-off study with the same procedures and netlists, not in the
bench's table or this folder): D hold -0.072 to -0.102
ns (kit -0.093 to -0.145); SI setup 0.195-0.328 ns, 1.09-1.16 of the kit's 0.174-0.300,
because the D branch's wide devices put their diffusion on mx in scan mode too.

## Results

Both run on commit 0f7fb0f with this folder's files as they stand (not yet committed);
ours/kit ratios, ns.

`tclsh cells/og_sdfso_4/sizing/bench.tcl` (candidate, 42 devices, within the budget):

| figure | corner | ours | kit | ratio |
| --- | --- | --- | --- | --- |
| CLK->Q rise 0.05 ns 5 fF | tt_025C_1v80 | 0.2940 | 0.3490 | 0.843 |
| CLK->Q fall 0.05 ns 5 fF | tt_025C_1v80 | 0.3134 | 0.3617 | 0.866 |
| CLK->Q rise 0.2 ns 50 fF | tt_025C_1v80 | 0.4326 | 0.4887 | 0.885 |
| CLK->Q fall 0.2 ns 50 fF | tt_025C_1v80 | 0.4162 | 0.4731 | 0.880 |
| setup D rise 0.05 ns | tt_025C_1v80 | 0.1268 | 0.1485 | 0.854 |
| setup D fall 0.05 ns | tt_025C_1v80 | 0.1935 | 0.2184 | 0.886 |
| setup D rise 0.2 ns | tt_025C_1v80 | 0.1357 | 0.1534 | 0.885 |
| setup D fall 0.2 ns | tt_025C_1v80 | 0.2079 | 0.2361 | 0.881 |
| CLK->SO rise 0.05 ns 5 fF | tt_025C_1v80 | 0.3869 | none | - |
| CLK->SO fall 0.05 ns 5 fF | tt_025C_1v80 | 0.3511 | none | - |
| CLK->Q rise 0.05 ns 5 fF | ss_100C_1v60 | 0.4521 | 0.5713 | 0.791 |
| CLK->Q fall 0.05 ns 5 fF | ss_100C_1v60 | 0.4829 | 0.5925 | 0.815 |
| CLK->Q rise 0.2 ns 50 fF | ss_100C_1v60 | 0.6372 | 0.7608 | 0.838 |
| CLK->Q fall 0.2 ns 50 fF | ss_100C_1v60 | 0.6218 | 0.7444 | 0.835 |
| setup D rise 0.05 ns | ss_100C_1v60 | 0.2252 | 0.2914 | 0.773 |
| setup D fall 0.05 ns | ss_100C_1v60 | 0.3147 | 0.3792 | 0.830 |
| setup D rise 0.2 ns | ss_100C_1v60 | 0.2207 | 0.2873 | 0.768 |
| setup D fall 0.2 ns | ss_100C_1v60 | 0.3098 | 0.3743 | 0.828 |
| CLK->SO rise 0.05 ns 5 fF | ss_100C_1v60 | 0.6088 | none | - |
| CLK->SO fall 0.05 ns 5 fF | ss_100C_1v60 | 0.5453 | none | - |

`tclsh cells/og_sdfso_4/sizing/bench.tcl cells/og_sdfso_4/og_sdfso_4.spice` (v0's sizes,
40 devices, for reference):

| figure | corner | ours | kit | ratio |
| --- | --- | --- | --- | --- |
| CLK->Q rise 0.05 ns 5 fF | tt_025C_1v80 | 0.4139 | 0.3490 | 1.186 |
| CLK->Q fall 0.05 ns 5 fF | tt_025C_1v80 | 0.4818 | 0.3617 | 1.332 |
| CLK->Q rise 0.2 ns 50 fF | tt_025C_1v80 | 0.5659 | 0.4887 | 1.158 |
| CLK->Q fall 0.2 ns 50 fF | tt_025C_1v80 | 0.6125 | 0.4731 | 1.295 |
| setup D rise 0.05 ns | tt_025C_1v80 | 0.1918 | 0.1485 | 1.292 |
| setup D fall 0.05 ns | tt_025C_1v80 | 0.3273 | 0.2184 | 1.499 |
| setup D rise 0.2 ns | tt_025C_1v80 | 0.1877 | 0.1534 | 1.224 |
| setup D fall 0.2 ns | tt_025C_1v80 | 0.3431 | 0.2361 | 1.453 |
| CLK->SO rise 0.05 ns 5 fF | tt_025C_1v80 | 0.4592 | none | - |
| CLK->SO fall 0.05 ns 5 fF | tt_025C_1v80 | 0.5281 | none | - |
| CLK->Q rise 0.05 ns 5 fF | ss_100C_1v60 | 0.7123 | 0.5713 | 1.247 |
| CLK->Q fall 0.05 ns 5 fF | ss_100C_1v60 | 0.7933 | 0.5925 | 1.339 |
| CLK->Q rise 0.2 ns 50 fF | ss_100C_1v60 | 0.9254 | 0.7608 | 1.216 |
| CLK->Q fall 0.2 ns 50 fF | ss_100C_1v60 | 0.9747 | 0.7444 | 1.309 |
| setup D rise 0.05 ns | ss_100C_1v60 | 0.3552 | 0.2914 | 1.219 |
| setup D fall 0.05 ns | ss_100C_1v60 | 0.6452 | 0.3792 | 1.702 |
| setup D rise 0.2 ns | ss_100C_1v60 | 0.3420 | 0.2873 | 1.190 |
| setup D fall 0.2 ns | ss_100C_1v60 | 0.6386 | 0.3743 | 1.706 |
| CLK->SO rise 0.05 ns 5 fF | ss_100C_1v60 | 0.7817 | none | - |
| CLK->SO fall 0.05 ns 5 fF | ss_100C_1v60 | 0.8602 | none | - |

## Files

| file | does |
| --- | --- |
| `bench.tcl` | the bench (header: every rule and number, the kit net map) |
| `candidate.spice` | the chosen v1 schematic, v0's style, pin order and names, plus XS2nb, XS2pb |
| `extract_v0.tcl` | Magic C-only extraction of a v0 copy, for the wiring values |
| `wiring.tcl` | per-net capacitance of that extraction under schematic names |

## Variant for a 13-site floorplan (`muxfit.spice`)

The second floorplan attempt (`studies/og_sdfso_4_v1/attempt2.md`) needs smaller
transmission gates and SI pull-up: T1 0.42/0.64, T2 0.42/0.94, MDp2 0.98, MSp 0.42, the rest
as `candidate.spice`. `tclsh cells/og_sdfso_4/sizing/bench.tcl cells/og_sdfso_4/sizing/muxfit.spice`
(bench as committed in 62ee6ba, 112 simulations, 18 s with `-jobs 2`) gives every ratio at
0.891 or below (worst: CLK->Q fall, 0.2 ns, 50 fF, tt: 0.4215 against 0.4731 ns). Narrowing
the D branch's seb/SE column as well (MDn2 0.42, MDp2 0.94) gave 1.051 on setup D rise at
0.2 ns, tt, and MDp2 0.57 gave 1.223 on setup D fall at 0.05 ns, tt, so that column stays
about 0.65/1.0.
