# ribboncap

A study of wire-capacitance methods and of their crosstalk cost at the D and clock pins of
IHP SG13G2 flip-flops, latches and a clock gate, for a timing sign-off engineer who distrusts
the tables. Every number comes from the project's own ngspice, Magic, KLayout and OpenSTA runs on
the ihp-sg13g2 kit under `$PDK_ROOT`, and each is set beside an independent reference with its
measured error. The specification is `../shared/spec/` (text, `limits.toml`, `items.toml`).

This release is the spine: one Metal2 victim between two aggressors into `sg13g2_dfrbp_1/D`,
from drawn layout to signed-off timing and a written Liberty. `reports/spine.md` gives its figures.

## Two commands for a fresh machine

Run the main job on its embedded default (the spine sample) and write `reports/spine.md`:

    bash scripts/install && .venv/bin/ribboncap run

Run the tests (this is what `.ci/run` calls, followed by the unmet list):

    bash scripts/install && .venv/bin/python -m pytest -q -p no:cacheprovider tests

`scripts/install` installs the Debian packages it needs (patch; python3.11 with venv if absent),
makes `.venv` with the pinned packages of `requirements.txt`, and fails naming any missing tool
(ngspice, magic, sta, yosys, klayout) or kit. `ribboncap unmet` prints every item of
`items.toml` not yet built and every figure not yet met.

## Where things are

- `config/study.toml`: the study configuration (kit paths, PVT corners, corner-RC pairs, geometry
  corners, per-layer process values, SDC, limits, the spine's choices). `tests/test_config_vs_spec.py`
  compares it with `../shared/spec/limits.toml`.
- `src/ribboncap/`: folders by stage, in the order data flows: `inputs/` (study configuration, kit,
  ITF, geometry corners, the kit Liberty's header) -> `layouts/` (KLayout drawing of the test
  structures) -> `extraction/` (Magic) -> `methods/` (capacitance methods and their comparison with
  Magic) -> `decks/` (ngspice and tool runners, RC ladders, the crosstalk bench and its model) ->
  `liberty/` (characterisation, the Liberty writer and its comparisons) -> `timing/` (Verilog, SPEF,
  SDC, OpenSTA, the coupled ngspice path) -> `reporting/` (report, unmet list). `acceptance/` holds the
  verdict functions and the figure record every stage uses; `cli.py`, `flow.py` and `runlog.py` are the
  job control. Deck and Tcl templates lie in the `templates/` folder of the stage that fills them.
- `tests/cases/`: inputs the project writes itself (GDS of the test structures, ...);
  `tests/fixtures/`: files from elsewhere; `tests/faults/`: planted faults, each a patch a test
  applies to a copy of the code.
- `build/` (not committed): decks, logs, waveforms, SPEF, SDF, Liberty of the last run.

## What the spine builds, and where it departs from its issue

- Layout (KLayout), extraction (Magic), the single-wire and two-wire formulas against Magic, a
  crosstalk bench and delay model (ngspice), SPEF, SDC and OpenSTA runs against a coupled ngspice
  path, and the project's own Liberty with its comparisons. `reports/spine.md` gives every figure
  with the command that made it.
- Liberty: the issue asked for a 3x3 grid at typ. Two 3x3 grids missed the direct-ngspice gate
  (worst |error| at most max(5 %, 2 ps) at off-grid points), and so did the kit's own 7x7 index
  (2.33x its allowance: delays are concave in the input transition and output transitions in the
  load over the kit's first intervals). The tables are written on the kit's index with each interval
  of both axes cut in two (13 x 13), at all three PVT corners (typ, slow, fast); the history is in
  `config/study.toml` [characterisation].
- The Liberty also holds sg13g2_nand2_1 (Yosys' abc needs three cell classes) and sg13g2_tiehi
  (the STA design ties RESET_B high through it; written with its function "1" and no arc, checked
  against a simulated output level).
- Setup and hold arcs are not characterised; they stand on the unmet list.

## Tools and kit

ngspice 45 (each deck beside a copy of the kit's `.spiceinit` with `set num_threads=1`, and
`PDK=ihp-sg13g2` for every run; `$PDK` of the shell is never read), Magic 8.3 with the kit's
magicrc, KLayout 0.30 through the `klayout` Python package, OpenSTA (`sta`) and Yosys.
Python packages are those the specification names (numpy, scipy, pandas, matplotlib, pytest,
liberty-parser, spicelib, klayout), pinned in `requirements.txt`.
