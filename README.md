# ribboncap

A study of wire-capacitance methods and of their crosstalk cost at the D and clock pins of
IHP SG13G2 flip-flops, latches and a clock gate, for a timing sign-off engineer who distrusts
the tables. Every number comes from the project's own ngspice, Magic, KLayout and OpenSTA runs on
the ihp-sg13g2 kit under `$PDK_ROOT`, and each is set beside an independent reference with its
measured error. The specification is `../shared/spec/` (text, `limits.toml`, `items.toml`).

This release holds the capacitance study of specification sections 2 to 4 on all 135 test structures
(Metal1 to Metal5, each over substrate, under one plane and between two planes; three spacings, three
lengths), with all four methods against Magic and Magic and all four methods against a 2-D field
solution of each cross-section (the independent check), the geometry corners of every layer, and the spine: one Metal2 victim between two aggressors into
`sg13g2_dfrbp_1/D`, from drawn layout to signed-off timing and a written Liberty. `reports/study.md` gives
the figures, each with the command that made it.

## Two commands for a fresh machine

Run the main job on its embedded default (all 135 structures, and the spine's crosstalk, Liberty and
STA stages) and write `reports/study.md` with the per-method histograms beside it; it prints its
progress (runs done of runs planned) on standard error:

    bash scripts/install && .venv/bin/ribboncap run

Run the tests (this is what `.ci/run` calls, followed by the unmet list):

    bash scripts/install && .venv/bin/python -m pytest -q -p no:cacheprovider --durations=40 tests

`.ci/run` fails when its wall time passes the specification's 60 minutes (`ribboncap check-time`, which
then writes `build/ci_time.json`; the unmet list, printed last, counts the item `ci.time` by that record only:
no test may claim it). Measured from 2026-12-19 to 2026-12-21 on this kind of machine (8 cores), `.ci/run` on a clean clone
of main with an empty HOME (`env -u HOME CI=true taskset -c <cores> bash .ci/run`):

| commit | cores | beside it | exit | tests | wall time of `.ci/run` | ngspice runs (summed s) |
|---|---|---|---|---|---|---|
| 5be4d4a (2026-12-21) | 8 | nothing | 0 | 1409 passed | 3075 s | 15 565 (14 250 s) |
| 9529d78 (2026-12-20) | 8 | `ribboncap run` for its first 12 minutes | 1 (time) | 1409 passed | 3973 s | 15 565 (18 379 s) |
| c55060b (2026-12-20) | 8 | `ribboncap run` for its last 26 minutes | 1 | 1408 passed, 1 failed | 4129 s | - |
| d8a5fc9 (2026-12-20) | 8 | nothing | 0 | 1396 passed | 2888 s | 15 451 (14 766 s) |
| e0f8b41 (2026-12-20) | 8 | `ribboncap run` (run E) | 1 | 1390 passed, 2 failed | 4818 s | - |
| 5764a72 (2026-12-20) | 8 | nothing | 1 | 1377 passed, 5 failed | 1861 s | 13 070 (9 075 s) |
| 7671f00 | 4 (`taskset -c 0-3`) | `ribboncap run` on the other four | 0 | 1367 passed | 2764 s | 5 333 (5 941 s) |
| 7671f00 | 2 (`taskset -c 0,1`) | nothing | 1 | 1367 passed | 3924 s | 5 333 (5 502 s) |
| 6dfe6fa | 2 (`taskset -c 0,1`) | nothing | 1 | 1365 passed | 3995 s | 5 321 (5 649 s) |

The ngspice column counts the test process's own runs; the runs of the code copies (tests/faultcopy.py) are not
in it. The 9529d78 row failed on its wall time alone (`ribboncap check-time`); its first 12 minutes shared the
machine with the main job. 5be4d4a runs the same tests but for one: the planted fault q_n_open's test takes
its unpatched values from the case Liberty instead of a second copy of the code (59 s in the 9529d78 run).
The landing record of 3d517e4 (its parent: the same tests but for that one) gives 3262 s; the cores it ran on are not
recorded here.
The c55060b row held sg13g2_dfrbp_2 in CI's own sample at typ and slow (gated there) for the case `c-qn-condition`:
its first 44 minutes ran alone and reached the midpoint gates about 9 minutes later than the run before had (its
typ and slow grids took 265 s and 253 s against 119 s and 131 s); so the cell is now written for the case by a copy
of the code and not gated in CI (config [characterisation.samples.ci_case]). Its failure was
`test_swapped_corner_is_caught`, which compared cells the two corners did not both hold (fixed since).
The d8a5fc9 row has setup_rising at typ in CI's sample (for the case c-swap-unseen) and the 12 x 13 constraint grid
of 48d5420: 2 381 more ngspice runs than 5764a72 and 1 027 s more wall time (the landing record of 866761f gives
2087 s; the cores it ran on are not recorded here). The swap check's judgements reuse the direct gates' searches and
run no ngspice. On 8 cores it is within the specification's 60 minutes and past the 30-minute goal. The e0f8b41 row shared the machine with the main job: its two failures were a planted-fault
patch whose hunk sat one line off after a config comment line was added (fixed in edc4efa).
The 5764a72 row is a run of the previous grids (12 x 12 constraint tables, 15 x 17 delay tables, every grid-cell
midpoint judged): its five failures are one miss of the constraint midpoint gate at slow (sg13g2_dfrbp_1 setup_rising
fall_constraint, 1.11 of the allowance at the related axis' interval [0.516, 1.263] ns); the next commit cuts that
interval into three (12 x 13). CI was not run to its end at that commit in this session (a run beside the main job
was stopped for time); the main job at that commit judges the same arcs with the same code (its gates are in
`reports/study.md`). The 5764a72 run ran 2.4 times the ngspice runs of 7671f00 in less wall time than 7671f00 on 4 cores, because a
constraint table's points now run by anti-diagonals (one table's searches had run one after another). It was not
run on 2 or 4 cores: on 2 cores CI is expected to stay past the specification's 60 minutes (not measured).
On 4 cores CI passes, within the specification's 60 minutes and past the 30-minute goal (it shared the
machine with a main job). On 2 cores every test passes and `ribboncap check-time` fails the run: it is past the specification's 60
minutes, and the goal of 30 minutes on 2 cores is missed by more than a factor of two; on a machine of 2 cores
CI does not pass. Where the 2-core time went (7671f00, by test file, from `--durations=40`): the constraint gates
950 s (the grid searches of setup_rising and hold_rising at slow and at fast, 7 x 9 points and two tables each,
with their direct, sample, sign-check and half-step runs; recovery, removal and the pulse widths at typ), the delay
tables 821 s (`test_characterise`: 13 x 13 points of CLK->Q and RESET_B->Q of sg13g2_dfrbp_1 at slow and at fast,
1.80 and 1.16 s of transient analysis a deck in `benchmarks/deck_timepoints.py`, run on one core on 2026-12-19), `test_baseline_compare` 637 s (the first test that needs CI's typ
Liberty: its whole characterisation), the report's setup 316 s (the rest of the flow: crosstalk benches, STA, the
coupled ngspice path), the claims in two orders 235 s, the field sample 188 s (Magic and the field solves of CI's
structure sample). The ngspice runs summed 5 502 s in 3 863 s of tests: with two at a time, about 2 750 s of the
wall time is ngspice, and the rest is Magic, the field solves, the claims-order sessions and Python.
Most of CI's time is ngspice runs of the constraint and delay tables (`--durations=40` lists them; the test
session prints its constraint runs per point at its end).

`scripts/install` installs the Debian packages it needs (patch; python3.11 with venv if absent),
makes `.venv` with the pinned packages of `requirements.txt`, and fails naming any missing tool
(ngspice, magic, sta, yosys, klayout) or kit. `ribboncap unmet` prints every item of
`items.toml` not yet built and every figure not yet met. An item counts as built only when the last
test session's `build/built.json` lists it: a test claims an item with `@pytest.mark.builds("item.id")`,
and the session counts the claim only if the test passed and touched that item's anchors
(`src/ribboncap/reporting/anchors.py`): a token that the function judging the item touches (on every call
of a memoised one too, `trace.cached`), or that function itself; what a module- or session-scoped
fixture's setup touched counts for every test that uses it. A claim whose anchors the test did not touch,
or of an item that `ribboncap.reporting.unmet.NOT_BUILT` gives a not-built reason for, or of `ci.time`, fails
the session;
`tests/test_claims_order.py` runs the cheap claiming tests in two orders and compares the built sets (the
tests it leaves out, those that need the long characterisation or the whole flow, are named there). The
figures are those of the current run only: the test session and `ribboncap run` each start by deleting
`build/figures.json`.

## The main job's runs behind `reports/`

Run G, 2026-12-21: the first command on a fresh clone at 5be4d4a (the stages as at run F; later commits changed tests,
config's CI samples, unmet.py's reason text and docs), on 8 cores with nothing else running but 9 s of README tests:
exit 0, 7273 s of wall time (63 254 ngspice runs, 56 267 s summed; workers busy with tool runs 97 %). Its report
(`reports/study.md`, copied from its clone; `git status` there showed only that file changed) differs from run F's
in run times and in the not-built reason of liberty.sg13g2_dfrbp_2 (unmet.py's text since 1556000) only: every
gate, figure and unmet row value is run F's. The committed sample it wrote is byte for byte the committed copy.

Run F, 2026-12-20: the first command on a fresh clone at 045650b (the flop tables' output load stated in every
Liberty's header; other_output's figure with the other output open), on 8 cores; for its first 23 minutes a CI run
shared the machine, for about 50 minutes more this work's test runs, and for its last 12 minutes a CI run (the one at
9529d78), so its 9516 s of wall time (63 254 ngspice runs, 71 888 s summed) is no benchmark figure; exit 0. Its report
(`reports/study.md`, copied from its clone; `git status` there showed only that file changed) has no accuracy gate
missed. The other output open (other_output; each figure against the written tables at every load of the smallest
transition and at the largest transition's smallest and largest load): sg13g2_dfrbp_1 within it at every corner (worst
0.821 typ, 0.792 slow, 0.790 fast, all CLK->Q cell_rise at 0.0186 ns, 13.84 fF, the open run the slower by 5.7 to 13.6
ps); sg13g2_dfrbp_2 misses at every corner (1.252 typ and 1.216 fast, CLK->Q cell_rise at 0.0186 ns, 46.8 fF: written
274.50 ps at typ, open 292.83 ps; 1.592 slow, rise_transition at 0.0186 ns, 6.841 fF: written 48.62 ps, open 45.03 ps;
9, 9 and 6 of 252 values past the allowance) and stands on its unmet list as
`liberty.other_output_open.sg13g2_dfrbp_2@<pvt>`. The committed sample it wrote is byte for byte the committed copy
(its header comment's new line was put into the committed copy before the run, by a script of this work, from
deck_text.OTHER_OUTPUT_TEXT).

Run E, 2026-12-20: the first command on a fresh clone at e0f8b41 (swap_check judging every direct gate point against
its ngspice search), on 8 cores; for its first 80 minutes a CI run shared the machine, so its 8802 s of wall time
(63 014 ngspice runs, 67 290 s summed) is no benchmark figure. Its report (`reports/study.md`, copied from its clone;
`git status` there showed only that file changed) has no gate missed, and every printed gate value is run D's
(the same grids and code on the same values); its exit status was not captured. Its swap lines: all 54 pairs (six
kinds, three flops, three corners) are caught, most at the direct gates' midpoints (the setup_rising rise/fall pair of
sg13g2_dfrbp_1 at typ, the case c-swap-unseen's arc, at 100 of 133 direct points, 59.2 x the allowance at most); no
`liberty.swap_unseen` row stands on its unmet list. The committed sample it wrote is byte for byte the committed copy.

Run D, 2026-12-20: the first command on a fresh clone at 48d5420 (this session's grids: 15 x 17 delay tables and
12 x 13 constraint tables, every grid-cell midpoint judged), on 8 cores; for most of its constraint tables a
one-off characterisation of the committed sample's recipe ran beside it. Its delay gates at every corner, with all
six cells: accuracy.lib_direct_midpoints worst 0.293 (typ), 0.281 (slow), 0.284 (fast) of the allowance
(sg13g2_inv_1 fall_transition and sg13g2_nand2_1 cell_rise), accuracy.lib_direct_worst 0.125 / 0.124 / 0.136, the
kit medians 6.8 / 6.3 / 6.7 %. Its constraint gates at every corner, all three flops, every arc
(12 x 13): accuracy.lib_direct_midpoints.constraints worst 0.736 (typ, sg13g2_dfrbpq_1 hold_rising fall_constraint),
0.860 (slow, sg13g2_dfrbp_1 hold_rising fall_constraint), 0.557 (fast), all at D 0.391, CLK 0.599 ns; the direct gate
0.704 / 0.456 / 0.316; the sign check and the named-miss check passed; no arc missed. At 6450 s it was in its last
stage (the coupled ngspice path) and it ended with exit 0 in 6559 s (with `scripts/install`). The committed sample
it wrote is byte for byte the committed copy.
`reports/study.md` was run D's until run E's replaced it, and run E's until run F's, and run F's until run G's; the paragraphs below describe runs A to C of 2026-12-19 (the grids before this session's), whose figures that report no
longer holds.

The first command above was run on 2026-12-19 on a fresh clone of main at commit 2bcb417 (run A), and then on a
fresh clone at 242fee8 (run B, the commit the issue on run lengths started from), each on 8 cores with nothing
else running on the machine, one after the other. The figures are those each run's `reports/study.md` header
gives (tool runs and summed run times as `runlog` counted them):

| run | commit | exit | wall time of `ribboncap run` | ngspice runs (summed s, per run) | Magic / field solves / OpenSTA / Yosys runs | tool time summed / (8 x wall) |
|---|---|---|---|---|---|---|
| A | 2bcb417 | 0 | 941 s (980 s with `scripts/install`) | 22 817 (6 740 s, 0.30 s) | 135 / 135 / 47 / 4 | 90 % (the header's "workers busy") |
| B | 242fee8 | 0 | 1185 s | 30 518 (7 272 s, 0.24 s) | 135 / 135 / 47 / 4 | 77 % (computed from the header's sums; 242fee8 does not print it) |

- `reports/study.md` and the histograms beside it are run A's, copied from its clone (its header says the
  checkout was clean; `git status` in that clone showed only `reports/study.md` and one histogram,
  `reports/cap_errors_area_perimeter.png`, changed by the run). Every gate of the flow passed; the figures it did
  not meet stand in the report's unmet list.
- Run A's stages, by the elapsed time of its progress lines: the field solves 8 to 49 s; the constraint tables of
  all three corners 90 to 439 s; the delay tables 450 to 700 s; pin capacitances, simulated responses and the tie
  cells 699 to 727 s; the direct gates, fixed points, cell sample and capture searches 727 to 885 s; the gates'
  half-step reruns 874 to 914 s; the delay tables' step figure at the grid's other corners 907 to 917 s; the
  coupled path runs 919 to 922 s.
- Runs per constraint point in run A (the table that `ribboncap run` prints): grid searches setup 3.69, hold 3.84,
  recovery 3.58, removal 3.96, min_pulse_width 4.23; the direct gates' searches 3.96 / 4.03 / 4.36 / 4.33 / 2.68 in
  the same order; the sign check 3.00.
- The goals of the issue on run lengths, against these runs: the main job within 30 minutes on 8 cores is met
  (941 s). At most half of the summed ngspice time of 242fee8 is met against the figure the issue measured
  (21 751 s, on 6 cores beside a CI run, 0.71 s a run), but not against run B, 242fee8 on the same machine alone
  the same day: run A has 25 % fewer ngspice runs and 7 % less summed ngspice time, because a run costs 1.25 times
  as much (its transient is held to the converged tolerances of "Transient numerics" below, and the
  step-convergence gate's reruns at half the step are in the sum). Workers at least 90 % busy is met narrowly
  (90.1 %: 6 779.9 s of tool time in 8 x 941 s).
- The written Liberty against the baseline of 242fee8 (`ribboncap compare-baseline ../shared/baseline/liberty-242fee8`):
  `reports/liberty_vs_baseline.md`, from a main job at 7671f00 on a fresh clone (the same counts and largest moves as
  run A's Liberty gave). Of 8 989 table values per corner, constraint values moved past 0.25 ps: 522 (typ), 539
  (slow), 603 (fast), the largest 6.17, 4.54 and 8.47 ps (hold_rising rise_constraint at the 2.51 ns data
  transition); delay and transition values past max(0.1 %, 0.1 ps): 771, 612, 879, the largest 0.89, 0.71 and 1.02
  ps (rise_transition of sg13g2_inv_1 and sg13g2_nand2_1 at 1.78 to 2.51 ns input transition, 1 fF). Item 4 of the
  issue asks that each moved value be shown converged by a rerun at a quarter of the step: `--rerun-moved` was run
  on an earlier main job of this work, with the same counts of moved values (its Liberty is not kept and its commit
  was not recorded): 516 of 522, 519 of 539 and 602 of 603 moved constraint values agreed with the quarter-step
  rerun within 0.25 ps; the worst were 1.84, 2.67 and 1.07 resolutions off, at large data transitions. Those that
  do not agree are not shown to be converged; for the moved delay and transition values no quarter-step figure is
  given here. It was not rerun for the files of this section.
- Run C: the first command on a fresh clone of main at 7671f00 (the last change to the stages' job control), started
  on 4 cores (`taskset -c 4-7`) beside a CI run; after the CI run ended its processes' CPU affinity was widened to
  all 8 cores (its slots stayed 4), so its times are no benchmark figure (6483 s wall, 24 527 s of ngspice summed,
  its header's "47 % of 8"). Exit 0, 22 817 ngspice runs as in run A; its `reports/study.md` differs from run A's
  only in times (Magic and field-solve wall times and the seconds column of the runs-per-point table: `diff` of the
  two files past their headers), and of the histograms only `cap_errors_area_perimeter.png` differs in its bytes.
- Run A was made before commit 7671f00, which lets a process keep more ngspice sessions than slots ("ngspice
  sessions" below): that changes how often a circuit is sourced, not a printed value (a session and `ngspice -b`
  print the same values, `tests/test_session.py`).
- The run times are benchmark figures of this machine, not limits: beside other jobs a run costs two to three
  times as much (0.71 s a run in the issue's figure, 0.88 s a run in CI on 2 cores).

## Where things are

- `config/study.toml`: the study configuration (kit paths, PVT corners, corner-RC pairs, geometry
  corners, per-layer process values, structures, cells, SDC, limits, the capacitance study's fit and
  judge spacings and the CI sample, the spine's choices, the watchdogs on hung tools).
  `tests/test_config_vs_spec.py` compares it with `../shared/spec/limits.toml` and fails on a key the
  specification lacks unless the test names its reason.
- `src/ribboncap/`: folders by stage, in the order data flows: `inputs/` (study configuration, kit,
  ITF, geometry corners, the kit Liberty's header) -> `layouts/` (KLayout drawing of the test
  structures) -> `extraction/` (Magic, and the 2-D field solver `field2d/`) -> `methods/` (capacitance
  methods and their comparison with Magic and with the field solution) -> `decks/` (ngspice and tool runners, RC ladders, the crosstalk bench and its model) ->
  `liberty/` (characterisation, one module per measurement procedure: `delay_tables`, `clear_preset`,
  `pin_capacitance`, `constraint_decks` / `constraint_search` / `constraint_tables`, `responses`, `tie_cells`;
  each takes a `corner.Corner` resolved once from its name; `table_walk` runs the points, `liberty_build` and
  the Liberty writer make the library; then its comparisons and gates) -> `timing/` (Verilog, SPEF,
  SDC, OpenSTA runs and the reading of their reports, the hold-pair check, the coupled ngspice path) -> `reporting/` (report, unmet list). `acceptance/` holds the
  verdict functions and the figure record every stage uses; `cli.py`, `flow.py` and `runlog.py` are the
  job control. Deck and Tcl templates lie in the `templates/` folder of the stage that fills them.
- `tests/cases/`: inputs the project writes itself (GDS of the test structures, ...);
  `tests/fixtures/`: files from elsewhere; `tests/faults/`: planted faults, each a patch a test
  applies to a copy of the code.
- `build/` (not committed): decks, logs, waveforms, SPEF, SDF, Liberty of the last run.

## The capacitance study

- Structures: `ribboncap.layouts.structures` says which exist (the rule for the planes is config
  [layout] `plane_stack`: one plane is the adjacent metal below, or Metal2 above Metal1; two planes are
  the layers below and above, GatPoly under Metal1 and TopMetal1 over Metal5). Each plane overhangs the
  bundle by 10 um (more than the side halo of the kit's extraction tech) and is its own labelled net
  (BELOW, ABOVE). `ribboncap.layouts.layout` draws them with KLayout into `tests/cases/`; layer and
  datatype pairs are read from the kit's KLayout layer properties, and each label goes on the pair that
  Magic's GDS input reads as a label of that layer (GatPoly has no text purpose: its labels go on its
  drawing pair, which Magic reads as `labels POLY`). The tests redraw all 135 and compare bytes.
- Extraction: Magic on each GDS through a thread pool, one run folder per structure
  (`ribboncap.extraction.magic`: script, runner with its watchdog, parser). Per-unit-length values are
  (C(200 um) - C(50 um)) / 150 um; the 10 um structure gives the line-end term. A pair Magic does not
  report (the second neighbours A-B) is recorded as not reported (None), never as 0.
- Methods (`ribboncap.methods`, one module each behind `wire.WireCase` / `wire.MethodCaps`):
  single_wire and two_wire (Lecture 8, Local and Global Interconnects, as printed, applied once per
  grounded reference and summed), area_perimeter (parallel plate plus a fringe shielded by the
  neighbour as (2/pi) atan(s/h), and a sidewall coupling cs/(s + s0), fitted per layer pair on the 1x
  and 4x spacings, judged on 2x, and compared coefficient by coefficient with the kit's Magic
  extraction tech), three_conductor (Chapter 7 Layout of Capacitor, C2 = C21 + C23 + C22 with a
  missing-neighbour table built from the 1x and 4x structures, judged on 2x).
- Judged: a term counts toward a method's median |error| only inside its stated range of validity
  (and, for the two fitted methods, at the judged spacing); the others are reported, never in the
  median. The median (10 %) is a figure to reach: a method that misses it, and every judged term
  beyond 10 %, stand on the unmet list by structure.
- CI extracts the sample config [capacitance.samples.ci] names: every family at every spacing at 10, 50
  and 200 um, all 135, as the main job does; each structure.<layer>.<surrounding> item is claimed by the
  test that draws and extracts all nine structures of its family.

## Choices of the capacitance study a reader should know

- single_wire and two_wire are one-plane formulas. Between two planes (and for Metal1 under a plane,
  over the substrate) they are evaluated once per grounded reference and summed; the coupling term
  takes e of the nearest reference. This is the project's application, stated in the modules.
- area_perimeter's fringe is shielded by the neighbour as (2/pi) atan(s/h), with h fitted per layer
  pair; the kit's tech declares no h. Over the substrate the fit recovers the tech's area and perimeter
  coefficients to 1e-5 and its sidewall coefficient to 1e-5, with the sidewall offset truncated to
  Magic's 5 nm unit (for example -0.033 um read as -0.030 um). Under a plane the fitted area and fringe
  terms lie below the tech's overlap and side-overlap values, because Magic keeps part of the outer lines'
  C to the substrate, which the method does not model (the coefficients side by side are in
  `reports/study.md`, made by `ribboncap run`).
- three_conductor interpolates its table's ground shares linearly in s and its coupling linearly in
  1/s; it does not extrapolate beyond the table's spacings.
- Per-unit-length values come from two lengths; the bench and the SPEF, which model a 200 um line, use
  the whole line's C over its length (line ends included).

## The independent check: a 2-D field solver

- `ribboncap.extraction.field2d` solves the cross-section of a structure: `cross_section.py` builds it
  (the lines at the geometry corner's width, spacing and thickness, the planes as drawn, the substrate
  as ground at z = 0, the kit ITF's dielectric slabs), `grid.py` lays a graded tensor grid (5 nm cells
  at conductor corners growing by 1.15, a domain 400 um wide and 200 um high with zero-flux walls),
  `solver.py` assembles node-based finite volumes and solves them with one sparse LU factorisation
  (scipy.sparse.linalg.splu) for one right-hand side per conductor, giving the Maxwell capacitance
  matrix per unit length. Built on scipy.sparse because the problem is a 2-D Laplace equation on a
  rectangular grid with horizontal dielectric slabs: a finite-volume operator on a tensor grid is a
  few dozen lines over a kept library, the slabs' interfaces fall on grid lines, and the charge on each
  conductor comes out exactly by the discrete Gauss law. No finite-element package was asked for.
- The solver is tested against closed forms (`tests/test_field2d_solver.py`, `tests/test_field_caps.py`): a
  strip over ground, thin and wide (Hammerstad and Jensen, within 0.5 %), coplanar strips (the elliptic-
  integral solution), two dielectrics in series, and two thick lines on the kit's stack whose coupling grows
  by eps dt / s when both grow by dt (the fringe cancels in the difference), each with its tolerance and its
  measured distance stated beside it. No test pins the solver to its own earlier outputs.
- Grid convergence: every value is reported from one more refinement (each grid interval bisected)
  only when it moved by at most 1 % between the two grids; otherwise it is not reported.
- Stack: the ITF on every layer, like the formula methods. The ITF and SG13G2 Process Specification
  Rev. 1.2 (section 2.16, Fig. 1.1.2) differ below Metal2 (ILD1 0.50 um in the ITF against 0.54 um;
  ILD0 0.64 um oxide and 0.04 um nitride against 0.59 um and 0.05 um); `tests/test_field_section.py`
  holds both.
- 2-D means infinite length: field values are per unit length with no line-end term; the line-end
  term comes from Magic's 10 um structures only.
- `ribboncap.methods.fieldcompare` sets Magic and every method beside the field solution. Magic stays
  the specification's reference. Per family and quantity the worst |Magic - field| / field over 1x, 2x
  and 4x at nominal geometry is judged against the independent-check limit (25 %); a quantity beyond it
  stands on the unmet list by name with its error (`field.magic.<layer>.<surrounding>.<quantity>`), a
  figure that does not fail CI. Magic reports no coupling between second neighbours: that quantity stands
  there as not reported. The known misses are named with their measured error in config
  [field.magic_misses]; the gate check.field_magic_misses fails CI (and the main job) on a miss that is not
  named and on a named one that now passes. CI's sample and the main job judge the same nominal solves and
  Magic structures (tested), so they give the same verdicts.
- Geometry corners: the field solver draws the delay and race cross-sections of every layer; the
  methods evaluate them; Magic gives the drawn layout only. CI solves every family at every spacing at
  nominal geometry and every family at 1x at delay and race (config [field.samples.ci], 75 of 135);
  the main job solves all 135.

## SPEF per method and the clock wire

- The shift register has a clock wire to the capturing flop: clk -> sg13g2_buf_4 -> a 200 um Metal2
  line drawn like the data victim -> ff2/CLK; the SDC propagates the clock, so the buffer and the wire
  count in both checks.
- One composition rule (`ribboncap.timing.spef.compose`) turns a method's line values into the SPEF's
  nets; SPEFs are written for magic (nominal), single_wire, two_wire, area_perimeter, three_conductor and
  field (nominal, delay and race), and OpenSTA reads each with no warning. three_conductor gives no
  delay-geometry SPEF at 1x: the corner's 0.186 um spacing lies below its table, which it does not
  extrapolate. Magic reports no A-B coupling (second neighbours): the SPEF made from Magic leaves it out of
  the aggressor's ground and says so in its header and notes.
- Path checks: the accuracy gate accuracy.paths judges Magic's SPEF (the reference extraction); each
  other method's paths are the figure `sta.paths.<method>` against the same 10 % limit, on the unmet list
  when missed, and its SPEF is then not offered as a sign-off model.
- The hold-pair check (`ribboncap.timing.corner_check`) compares the wire C OpenSTA holds at each analysis pair with
  the method's C at every geometry corner it gives: the hold pair must hold the least. The planted
  fault corners_swapped is caught by it, and by the race C computed from limits.toml's process values.

## What the spine builds, and where it departs from its first plan

- Layout (KLayout), extraction (Magic), the single-wire and two-wire formulas against Magic, a
  crosstalk bench and delay model (ngspice), SPEF, SDC and OpenSTA runs against a coupled ngspice
  path, and the project's own Liberty with its comparisons. `reports/study.md` gives every figure
  with the command that made it.
- Liberty: the first plan was a 3x3 grid at typ. Two 3x3 grids missed the direct-ngspice gate
  (worst |error| at most max(5 %, 2 ps) at off-grid points), and so did the kit's own 7x7 index
  (delays are concave in the input transition and output transitions in the load over the kit's first
  intervals), and so did the kit's index with each interval cut in two (13 x 13) at the midpoints of its
  first load interval (cut in two, a ratio of 4.8; the gate's two points and a sample of four midpoints had not
  judged them). The tables are written on the kit's index with each interval of both axes cut into the fewest
  geometric steps, at least two, no wider than a ratio of 1.7 (config `max_step_ratio`: 15 x 17 for most cells,
  15 x 19 and 15 x 20 for sg13g2_dfrbp_2 and sg13g2_buf_4), at all three PVT corners (typ, slow, fast); the
  history, with the measured misses and the runs that made them (`benchmarks/midpoint_scan.py`), is in
  `config/study.toml` [characterisation].
- The delay gates per corner (`ribboncap.liberty.libcompare`): the kit median at the kit's points; direct ngspice on
  the kit's netlist at the geometric midpoints of the first and of the last interval of both axes
  (`accuracy.lib_direct_worst`) and at the geometric midpoint of every other grid cell of every table
  (`accuracy.lib_direct_midpoints`), each value within max(5 %, 2 ps) of the table interpolated there; both are
  accuracy gates. No table value is characterised at these points, but they are not points the grid's design never
  saw: the ratio 1.7 was chosen after a scan of the combinational cells at this grid's own midpoints at all three
  corners (worst 0.29 of the allowance). What they do not judge: a point between a cell's midpoint and its corners is not run; the error
  of linear interpolation is largest near an interval's middle, so a point off the midpoints can miss by a little
  more than its cell's midpoint (the arithmetic middle of a 1.7 interval lies 3.5 % of the interval from the
  geometric one).
- The checker's case `c-delay-between-points` (`../shared/cases/`, references from independent runs at off-grid
  points of sg13g2_inv_1, sg13g2_buf_4 and of sg13g2_dfrbp_1's fast setup table) is run by
  `tests/test_case_between_points.py` on the Liberty CI writes at each corner (`ribboncap.liberty.known_points`):
  every row within max(5 %, 2 ps), or CI fails.
- Output load of the flip-flops with two outputs (sg13g2_dfrbp_1, sg13g2_dfrbp_2): in every delay, transition,
  clear and preset table both outputs carry the table's load (Q_N loaded like Q, and Q like Q_N: one instance per
  load in each deck); in the constraint tables Q and Q_N each carry the smallest load of the cell's delay grid;
  the input pin capacitances are measured with both outputs open. Every Liberty's header comment says it. What
  the Liberty does not model: another load on the other output. On the kit's sg13g2_dfrbp cells Q_N is driven
  from the slave latch's node that also drives Q's inverter, so the load on Q_N moves Q. With Q_N open, as the spine's own shift register leaves it (`.Q_N()`) and as a design that uses
  one output has it, the checker's case `c-qn-condition` measured sg13g2_dfrbp_2 CLK->Q cell_rise at 0.0186 ns,
  46.8 fF at typ 292.77 ps against 274.43 ps with Q_N loaded like Q (1.25 x the allowance of the open run). The Liberty
  stage measures this for every two-output cell at every corner (`ribboncap.liberty.other_output`: each output on
  an instance of its own whose other output is open, at every load of the smallest transition and at the smallest
  and largest load of the largest, against the written tables): the report's "Other output open at PVT ..." lines
  give the worst difference, and a cell whose tables miss max(5 %, 2 ps) there stands on the unmet list as
  `liberty.other_output_open.<cell>@<pvt>` with its measured error. In the main job's run F (below) sg13g2_dfrbp_1,
  the spine's flop, stays within it (worst 0.82 of the allowance) and sg13g2_dfrbp_2 misses at every corner (1.25
  typ, 1.59 slow, 1.22 fast). A design that leaves Q_N open on such a cell gets tables that are off by that much. Tables for the other output open were not made: each output then needs
  an instance of its own in every deck. Measured on this machine on 2026-12-20: one CLK deck of sg13g2_dfrbp_2 at
  typ took 4.1 to 4.8 s with two instances against 2.6 s with one (`ngspice -b`, the machine busy with a test run), and
  sg13g2_dfrbp_1's typ grid (510 decks) 243 s on 8 cores, where CI's whole typ grid (570 decks) had taken 119 s;
  with sg13g2_dfrbp_2 added for the case, CI's estimated time passed the specification's 60 minutes on 8 cores.
  Until this change no file said which load Q_N carried.
  `tests/test_case_qn_condition.py` runs the case on the Liberty CI writes for sg13g2_dfrbp_2 at typ and slow (a
  copy of the code with the sample `ci_case` active characterises the cell and writes it by the product's own path;
  CI does not gate that cell: its direct, midpoint, kit and step-convergence gates are the main job's): the rows of
  the stated condition ("same as Q") within max(5 %, 2 ps), or CI fails; the "open" rows against the figure's own
  runs; the planted fault `tests/faults/q_n_open.patch` (the decks leave the other output open) misses the stated
  rows.
- The Liberty also holds sg13g2_nand2_1 (Yosys' abc needs three cell classes) and sg13g2_tiehi
  (the STA design ties RESET_B high through it; written with its function "1" and no arc, checked
  against a simulated output level).
- Constraint arcs: see the next section.

## Constraint arcs of the D flip-flops

- Cells: sg13g2_dfrbp_1, sg13g2_dfrbp_2 and sg13g2_dfrbpq_1 (no Q_N), at typ, slow and fast: CLK->Q (and
  CLK->Q_N) `rising_edge`, RESET_B `clear` (and `preset` on Q_N), D `setup_rising` and `hold_rising`
  (`rise_constraint`, `fall_constraint`), RESET_B `recovery_rising` and `removal_rising`, and
  `min_pulse_width` on CLK (high and low) and on RESET_B, as the kit's Liberty lists them; every name is
  checked against the kit's Liberty and netlist (`constraint_check.kit_name_check`).
- Criterion (written in each Liberty's header comment and in the report): the least offset of the
  constrained edge from CLK (input thresholds, in the safe direction) at which the flop takes the right
  value with its CLK->Q at most 1.10 x its value with the constrained edge settled far away; removal: Q
  stays within 10 % of the supply from its held rail; min_pulse_width: at least the full-swing pulse. The
  flop holds the opposite value before every measured edge (each run reads Q where the edge starts and
  raises otherwise). The plain-capture criterion is run at the direct gate's points and reported beside it.
- Search (`ribboncap.liberty.constraint_search`). A table's first point and every search without a seed: a
  bracket whose two ends are run first, then halvings until the flop takes the value at both ends, then
  Brent's method (scipy.optimize.brentq) on CLK->Q minus its limit, a continuous function of the offset, to
  0.125 ps. Every other point of a table is seeded from the values its earlier points found (mostly the left
  neighbour plus the step the row above took) and searched by `certify`: a Newton step from the seed's run
  with the gap's slope where the neighbouring search ended, then inverse-quadratic or secant steps, until a
  failing and a passing run lie at most 0.125 ps apart; the value is where the gap crosses 0 between them.
  A point's seed reads only points above it and to its left, so a table is walked by anti-diagonals, the points of
  one anti-diagonal side by side (`constraint_tables.search_table`; the seeds are those of a walk row by row: a
  12 x 12 recovery_rising table walked both ways gave the same values), at most one grid search per slot in flight
  in the process (more circuits in flight than the sessions kept made the sessions source a circuit on nearly every
  run: a main job started so ran at about 1.3 s of a core per ngspice run, against 0.3 s).
  Either way the boundary lies within 0.125 ps of the written value, and one point searched from two
  different starts agrees within 0.25 ps (`tests/test_constraints.py`). Removal is searched by halvings to 1
  ps (the output either stays in its band or flips: no continuous function to follow; seeded: steps out from
  the seed until the verdict flips, then halvings) and the plain-capture criterion, reported only, by
  halvings to 2 ps; each search says its resolution. A seed changes the run count, never the bracket a
  value must end on.
- The measured edges start at `t_prep`, the end of the edges that set the flop's state: the earlier of the
  two measured ramps starts there (`constraint_decks.scenario`; before, the related crossing lay a full ramp
  of each edge after it, so a run at 2.5 ns transitions idled for about 5 ns), and the run ends `settle_ns`
  after the last measured ramp. The state-setting edges are `prep_step_ns` (0.5 ns) apart, as before.
  The flop's CLK->Q depends a little on how long ago its state was set (the sign check's docstring gives the
  measured values: 275.15 ps with the state set 0.5 ns before, 273.40 ps with 8 ns); where a table's gap is
  flat in the offset, that moves its boundary by more than the resolution. The earlier timeline gave a slow
  ramp's run several ns more of that age than a fast one's; the new one gives every run of a table the same.
- Runs per point: `ribboncap run` and the test session print, per timing_type, the points, ngspice runs and
  runs per point of the tables' grid searches, their reference runs (one per related transition), the direct
  gates' searches (with the step-convergence reruns) and the sign check (`constraint_report.run_counts_text`);
  the report's Liberty section has the same table.
- Printed precision: every ngspice run has NGSPICE_MEAS_PRECISION=10 in its environment (config
  [ngspice]), so `.meas` values come with 11 significant digits (ngspice's default, 6, resolves 0.1 ps at
  10 ns); every check that compares a measured time with an asked one allows for the printed digits of the
  numbers it compares (`ngspice.Printed`, `printed_slack`), and deck numbers are written with 12 digits.
  A run's folder holds its deck and a `.spiceinit` that names the precision, so `NGSPICE_MEAS_PRECISION=10
  ngspice -b <deck>` reruns it outside the project.
- Grid: the kit's CONSTRAINT_4x4 index with its three intervals cut into 6, 3 and 2 geometric steps on the
  constrained axis and 7, 3 and 2 on the related axis (config `interval_pieces`: 12 x 13); a min_pulse_width table
  (the constrained axis' 12 points) also holds the transition where the full-swing floor takes over. The 7 x 9 grid
  before it missed at midpoints of the constrained axis' wide intervals by up to 3.83 times the allowance (slow
  hold_rising fall_constraint at D 0.808 ns, CLK 2.11 ns), where the gate's sample had not looked; a 13 x 9 grid
  then missed at midpoints of the related axis' interval [0.225, 0.516] ns by up to 1.65 times, and a 12 x 12 grid
  (the related axis 7, 2, 2) in CI at slow at [0.516, 1.263] ns by 1.11 times. The counts were set
  from those midpoint scans (`benchmarks/midpoint_scan.py constraint`), so the midpoints the gate judges are not
  points the grid's design never saw. The history of the grid and of why each
  step was needed is in `config/study.toml` [characterisation.constraints].
- Gates per table and corner (`ribboncap.liberty.constraint_check`): the kit median (25 %, plain
  netlists), direct ngspice on the kit's netlist at the first and the last interval of both axes, at the
  points where earlier grids missed (config `fixed_direct_points`: hold 0.225/0.043 ns, setup 0.028/0.808
  ns, RESET_B min_pulse_width 0.075 ns, judged on every run whatever the grid) and at the geometric midpoint of
  every other grid cell of the written grid (max(5 %, 2 ps); `accuracy.lib_direct_midpoints.constraints`, an
  accuracy gate; the grid was refined after misses at earlier grids' midpoints, so these points are not a set the
  grid's design never saw: the step ratios were chosen from scans of the same kind of points on the earlier grid),
  and the sign check: the written value plus the margin meets the criterion in
  ngspice, minus the margin does not. The sign check's decks (`ribboncap.liberty.sign_check`, templates
  `sign_*.sp`, one copy of the cell per deck, the CLK edge at one time in all three runs of an arc) are
  written and judged apart from the characterisation's scenarios, so a fault there is not repeated in the
  check (fault `scenario_shift`); a planted value 1.2 margins off on either side fails it and one 0.8
  margins off passes, for each constraint type of CI's sample (`tests/test_sign_check.py`). An arc that
  misses is left out of the written Liberty and named in [characterisation.constraint_misses]; CI fails
  on an unnamed miss and on a named arc that passes (both paths, and a named arc left out of the written
  Liberty and listed with its error, are tested in a copy of the code: `tests/test_constraint_gates.py`).
- Swaps of two constraint tables (rise and fall of setup and of hold, setup and hold, recovery and removal,
  CLK high and low pulse), `ribboncap.liberty.swap_check`: for each pair of a corner the swapped values are
  judged where the checks look, at the sign check's point (from the tables) and at every point of the direct
  gates (the gate's two, the fixed points and every other grid-cell midpoint) against that point's ngspice
  search, as the gate judges them; and the two tables are set side by side at every grid point and grid-cell
  midpoint of both. A pair is "caught" where a check would fail on the swapped value, "within" where the two
  tables differ nowhere by more than the allowance, and else "NOT caught": such a pair is recorded as an unmet
  figure `liberty.swap_unseen.<cell>/<pin>/<table A>~<table B>@<pvt>` with its largest difference. The report
  gives one line per pair with the state, the point, and how many of the points of both tables differ past the
  allowance. The swaps are planted by writer patches in `tests/faults/` at every corner where CI's sample holds
  both tables of a pair (`tests/test_liberty_faults.py`): the direct gates fail on the swapped tables exactly where
  swap_check says they catch them and pass on the unswapped ones; a pair caught at the sign check's point only
  is run through the sign check. At each corner at least one pair of each patch must be caught. Before this
  change, swap_check looked at the sign check's point and the gate's two points only and called a pair
  whose tables lay within the allowance there "can't be seen", while (as the checker measured on the main job's
  Liberty at a99c7aa) sg13g2_dfrbp_1's setup_rising rise and fall tables at typ differ by up to 35 times the
  allowance elsewhere. The checker's case `c-swap-unseen` (that pair at
  typ, D 0.0427 ns, CLK 0.8076 ns) is run by CI on the typ Liberty it writes (`tests/test_case_swap_unseen.py`):
  the written tables lie within max(5 %, 2 ps) of its two references, and the same Library written by the
  rise/fall swap patch misses at both rows.
- The characterisation reads a copy of the cells' `.subckt` blocks (`ribboncap.liberty.netlist`); the direct
  runs read the kit's file where it lies, so a change in the copy shows (fault `length_doubled`).
- CI's sample (config [characterisation.samples.ci]): sg13g2_dfrbp_1 with setup, recovery, removal and the
  three pulse widths at typ (setup at typ for the case `c-swap-unseen`), setup and hold at slow and at fast (the STA's setup and hold pairs; OpenSTA
  reads both corners' Liberty in one run and warns when a cell's timing groups differ between them), with
  sg13g2_inv_1, sg13g2_buf_4 and sg13g2_nand2_1 at every corner. sg13g2_dfrbp_2 is written at typ and slow for the
  case `c-qn-condition` by a copy of the code (config [characterisation.samples.ci_case]) and not gated in CI. It no longer holds sg13g2_dfrbpq_1 (the
  flip-flop without Q_N, which it held at typ until this change): CI took 4639 s on 2 cores with it, past the
  specification's 60 minutes, and its typ tables were about 300 s of that. Its decks are still rendered and
  checked by the tests (`tests/test_characterise.py`); it is characterised and gated by the main job only
  (`liberty.sg13g2_dfrbpq_1` stands on the unmet list). The main job (`ribboncap run`) characterises every arc
  of the three flops at every corner. `tests/cases/ribboncap_sample_typ_dfrbp_1.lib` is a small committed
  sample (sg13g2_dfrbp_1 with every arc, and sg13g2_inv_1, sg13g2_buf_4 and sg13g2_nand2_1 for Yosys' abc,
  at typ; config [characterisation.committed_sample]), which the main job writes from its own
  characterisation into `build/liberty/samples/` and sets beside the committed copy; OpenSTA and Yosys read
  it in CI, and its tables are set beside the ones CI writes at typ (every arc of CI's typ sample must be in
  both).
- Slack: OpenSTA times the shift register with the project's Liberty (setup slack at the setup pair,
  hold slack at the hold pair); `ribboncap.timing.slack_check` finds the same slacks in coupled ngspice by
  moving ff2's clock. With the project's Liberty they form the accuracy gate `sta.vs_ngspice` (worst
  |STA - ngspice| at most 10 % of the ngspice whole-path time), one of the gates of CI and of `ribboncap
  run`. A search that gives only a bound is judged on the bracket its runs made, and fails when no run lies
  on its other side; a missing slack on the project's Liberty raises. The kit's shipped Liberty is timed the
  same way and reported in the STA section as findings beside the project's figures, not on the unmet list
  (its paths and its slacks against the same ngspice runs, with the data-path differences; a likely cause,
  not established by these runs, is that its tables come from cells characterised with parasitics). The
  values of the last main job are in `reports/study.md`.

## Transient numerics and the step-convergence gate

- Every characterisation deck's `.option` line carries its kind's tolerances and its `.tran` line its kind's
  maximum step, both from `config/study.toml`, both chosen by a convergence test whose runs the configuration's
  history names (`benchmarks/step_convergence.py`): the delay, clear and transition decks `reltol=1e-4
  chgtol=1e-18 trtol=1` at 20 ps ([characterisation]); the constraint and sign decks `chgtol=1e-18 trtol=1` at
  20 ps ([characterisation.constraints]). ngspice's default chgtol (1e-14 C) lies above every node charge of
  these cells, so with it the truncation-error control never shortened a step and the maximum step alone set
  the accuracy: halving the earlier 10 ps constraint step moved values by up to 3.89 times the search's resolution
  (0.97 ps) and halving the delay decks' implicit 5 ps moved small-load transitions by up to 6.43 times the delay
  allowance. With the tolerances above, halving moved constraint values by at most 0.77 resolutions and delay
  values by at most 0.61 allowances (`python benchmarks/step_convergence.py compare` of that script's runs of
  2026-12-18, which the configuration's history lists).
- The step-convergence gate (`ribboncap.liberty.step_convergence`, an accuracy gate of CI and of `ribboncap
  run`, never on the unmet list): at every corner, every constraint search of the direct gate (the gate's points
  and the fixed points, on the kit's netlist) is run again at half the maximum step, its reference run too, and
  must land within its search's resolution (0.25 ps; removal 1 ps) of the full-step value; every delay, clear
  and transition deck of the delay direct gate's points is run again at half the step and every value must
  agree within max(0.1 %, 0.1 ps). Recorded as `accuracy.step_convergence.constraints.<pvt>` and
  `accuracy.step_convergence.delay.<pvt>`; a missing or garbled rerun raises (`tests/test_step_convergence.py`,
  with cases just inside and just past each limit on each side). The delay tables' other two corner cells (a slow
  input into the smallest load, a fast one into the largest) are judged the same way as a figure to reach,
  `step_convergence.delay_across.<pvt>`: there halving 20 ps moved values by up to 2.36 times the allowance, and
  no smaller step of these tolerances halved within it at all four corners (the configuration's history), so it
  stands on the unmet list while missed.
- Planted fault `tran_max_step_50ps` (the constraint decks' maximum step set to 50 ps in a copy of the code):
  the judgement runs in the copy at CI's fast corner and its outcome is the figure `fault.tran_max_step_50ps`.
  With the tolerances above a 50 ps step was measured to move no value past the resolution when halved (the
  configuration's history), so the gate does not see it and the figure stands on the unmet list with its
  measured ratio.
- `ribboncap compare-baseline <folder>` sets the main job's three Liberty files beside a baseline set entry by
  entry (constraint values within their resolution, delay and transition values within max(0.1 %, 0.1 ps), pin
  capacitances reported); `--rerun-moved` reruns every moved value at a quarter of the maximum step on the
  characterisation's netlist copy and sets it beside the new value (`ribboncap.reporting.baseline_compare`).

## ngspice sessions

Every deck with one analysis line runs in an ngspice session (`src/ribboncap/decks/session.py`): a long-lived
`ngspice -p` process, started in a folder of its own (`build/ngspice/session-*`,
with the kit's `.spiceinit` copied in: its OSDI models are loaded there, `tests/test_session.py` shows it),
leased for each run. A run goes to an idle session that holds its circuit; there the session `alter`s the
PWL of each independent source that differs and gives the deck's analysis line as a command. Otherwise a new
`ngspice -p` is started for it (a process that sources circuit after circuit was measured to grow slower with
each; a start costs about 0.015 s) and `source`s the deck and, where the deck has `.save` lines, adds the vectors its
`.meas` lines read to the saved set (batch mode does that by itself; a session does not). The `.meas` lines belong to the circuit: ngspice runs
them after each analysis and prints them with the digits of batch mode. Each run's whole deck is still written
to its run folder beside the `.spiceinit`, and `ngspice -b deck.sp` there gives the same printed values:
`tests/test_session.py::test_session_agrees_with_batch_on_every_deck_kind` runs a deck filled from every deck
template of the project (`liberty/templates/`, `decks/templates/`, `timing/templates/`: the delay, clear and
combinational decks, the constraint deck (two runs, the second altered), the charge-integration and AC pin
capacitance decks, the tie cell's, both simulated-response decks, the seven sign-check decks, the crosstalk bench and
the path deck; a template no test deck fills fails `::test_every_deck_template_is_rendered_by_a_kind`) in sessions
and compares every printed value with `ngspice -b` of the written deck, as text;
`::test_every_run_of_one_constraint_search_agrees_with_batch` does the same for every run of one whole constraint
search, each after its `alter`, and its reference run. A run that fails in
any way (an error line, a timestep too small, a failed or missing measure, the watchdog on a hung process)
fails alone, and its session is killed; the next run starts a new one (planted decks in the same test file).
Waveform runs (`ngspice -r`, the crosstalk bench's independent check) and decks with a `.control` block or
more than one analysis still run as `ngspice -b`.

Runs at once and sessions kept are counted apart. Every tool run takes one of `runlog.slot()`'s slots, one per core
of the process's CPU affinity, so the pools that the Liberty stage runs side by side, one set per corner, never run
more tools at once than cores (`tests/test_runlog_slots.py`); a session is leased inside a slot. A process keeps up
to four sessions per slot (`session.SESSIONS_PER_SLOT`): a run of a circuit that no idle session holds starts a new
session while there is room, so the other idle sessions keep their circuits for the workers that run them next
(`tests/test_session.py::test_sessions_beyond_the_slots_keep_their_circuits`). `benchmarks/session_reuse.py` (six
constraint searches of twelve runs each, two per corner, in six threads; `env RIBBONCAP_BUILD=<folder>
PYTHONPATH=<checkout>/src taskset -c 2,3 python benchmarks/session_reuse.py`, run twice on each checkout on
2026-12-19 while a CI run held two other cores): with one session per slot (commit 6dfe6fa) 42 and 40 circuits were
sourced in the 72 runs, 36.0 and 36.4 s wall, 69.9 and 71.0 s of ngspice summed; with four per slot 6 circuits, 32.0
and 28.8 s wall, 63.5 and 57.4 s summed.

So that a constraint search keeps its circuit loaded, the constraint deck's `.meas` lines are the same for
every run of an arc at a corner: each looks from `t_prep` (after the edges that set the flop's state, before
the measured ones) instead of from the run's own edge times, the output's starting level is read where the
watched edge crosses its first transition threshold, and the end of the run is marked by a source `VEND`
crossing 0.5 V at the run's `t_end`, `settle_ns` after its last measured ramp.

Pipe mode, not the shared library: measured on 2026-12-18 on two cores of this machine, one run at a time,
on three runs of one constraint deck altered in turn (12 runs each way, two sessions): the median CPU time
per run after the first was 0.89 to 0.90 s in `ngspice -p` and 0.91 to 0.92 s through `libngspice.so`
(ctypes), against 1.24 to 1.28 s for `ngspice -b` per run; loading the circuit took 0.31 to 0.40 s either
way; all three printed the same `t_rel` and `t_out` digits. The speed is the same, so the choice went to what
the runner needs: a hung pipe-mode run is ended by killing its process group, while a foreground run in the
library could not be stopped from inside the process (`bg_halt` from another thread did nothing); and one
library instance serves one process, where the runner keeps one session per concurrent run in one process.

Benchmarks (figures of this machine, not tests). `benchmarks/constraint_table.py` searches the tables of
`sg13g2_dfrbp_1` `setup_rising` (rise_constraint and fall_constraint, 7 x 9 points each) at typ on the main job's
grid, as the main job does, and prints their values and its ngspice runs. Run on 2026-12-18 under GNU `time -v`,
each checkout on two cores of its own beside the other (`env RIBBONCAP_BUILD=<its own folder>
PYTHONPATH=<checkout>/src taskset -c <two cores> python benchmarks/constraint_table.py`): at 242fee8, 762 ngspice
runs, 480.4 s of ngspice time summed, 486.0 s of CPU, 267 s wall; at the commit of this section's change, 486 runs,
356.5 s summed, 360.5 s of CPU, 239 s wall (CPU ratio 0.74). The goal of half the ngspice time is not reached:
the runs fell to 0.64 of the earlier count (the seeded searches), but a run costs more (1.17 times): its simulated
time is shorter, its transient is held to converged tolerances.

`benchmarks/deck_timepoints.py` builds a fixed set of decks of each kind with the checkout's own builders (the
constraint decks at the offsets the main job's Liberty at 242fee8 holds) and runs each once as `ngspice -b` with
`acct`: per run, simulated time, accepted time points and transient analysis time. Run on 2026-12-18, one core
each (`env RIBBONCAP_BUILD=<folder> PYTHONPATH=<checkout>/src taskset -c <core> python
benchmarks/deck_timepoints.py`), 242fee8 / this change:

| deck kind | runs | simulated time per run (ns) | accepted time points per run | transient analysis time per run (s) |
|---|---|---|---|---|
| constraint | 63 | 7.27 / 5.60 | 775 / 630 | 0.639 / 0.621 |
| delay (CLK) | 3 | 8.50 / 8.50 | 1744 / 1622 | 1.666 / 1.998 |
| clear (RESET_B) | 3 | 5.99 / 5.99 | 1229 / 1122 | 1.203 / 1.390 |
| combinational | 3 | 6.17 / 6.17 | 1254 / 459 | 0.093 / 0.040 |
| pin capacitance (charge) | 3 | 6.33 / 6.33 | 1292 / 1292 | 1.090 / 0.997 |

The constraint runs idled: their measured edges now start right after the state is set (23 % less simulated
time). The delay, clear and combinational decks keep their timelines: each waits after an edge the settle time
its probe measured (times 1.25), and their fixed gaps (0.2 and 0.5 ns between the state-setting edges) hold the
flop's setup time at the slow corner; their cost moved with the tolerances. The charge-integration decks keep
their 2.5 ns settle after each edge, over which the pin's charge is integrated, and their numerics (a handful
per corner).

## Tools and kit

ngspice 45 (each deck beside a copy of the kit's `.spiceinit` with `set num_threads=1`, and
`PDK=ihp-sg13g2` and `NGSPICE_MEAS_PRECISION=10` for every run; `$PDK` of the shell is never read), Magic 8.3 with the kit's
magicrc, KLayout 0.30 through the `klayout` Python package, OpenSTA (`sta`) and Yosys.
Python packages are those the specification names (numpy, scipy, pandas, matplotlib, pytest,
liberty-parser, spicelib, klayout), pinned in `requirements.txt`.
