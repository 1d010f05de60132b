"""reports/study.md: the study's figures, each naming the command that made it, and what was and was
not run. Written by `ribboncap run` from that run's results only; the capacitance section and its
histograms by ribboncap.reporting.cap_section."""
from __future__ import annotations

import subprocess
from datetime import datetime, timezone
from pathlib import Path

from ribboncap import runlog
from ribboncap.inputs import config, paths
from ribboncap.reporting import cap_section, field_section, sta_section, unmet

def commit_text(root: Path | None = None) -> str:
    """The checkout the run was made from: its commit, and whether its tracked files differed from it."""
    root = Path(root or paths.ROOT)
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "not a git checkout (no commit to name)"
    state = "with uncommitted changes to tracked files" if dirty.stdout.strip() else "clean"
    return f"commit {head.stdout.strip()} ({state})"


def lines(res: dict, wall_s: float, runs: str, command: str, hists: dict, hists_field: dict,
          commit: str | None = None) -> list[str]:
    from ribboncap.decks import xtmodel
    sp = config.spine()
    out = ["# ribboncap study report", "",
           f"Made by `{command}` (the main job on its embedded default) from {commit or commit_text()}, "
           f"finished {datetime.now(timezone.utc).isoformat(timespec='minutes')}. Tool runs of that command: "
           f"{runs}; wall time {wall_s:.0f} s on {runlog.workers()} cores (a benchmark figure, not a test).", "",
           f"Crosstalk, STA and Liberty stages (the spine): three parallel {sp['layer']} lines (aggressor A, victim V, aggressor B), minimum width, "
           f"{sp['length_um']:g} um, over substrate, spacing {sp['spacing_multiples']} x minimum; victim into "
           f"{sp['victim_cell']}/{sp['victim_pin']} driven by {sp['victim_driver']}, aggressors by {sp['aggressor_driver']}.", ""]

    out += cap_section.lines(res["capstudy"], command, hists)
    out += [""] + field_section.lines(res["field"], command, hists_field)
    out += ["", "## Crosstalk bench and model", "",
            f"Made by `{xtmodel.COMMAND}`. Model fitted on spacings {sp['fit_spacing_multiples']} only, judged at "
            f"{sp['judge_spacing_multiples']} against direct ngspice (delay: accuracy gate; glitch: accuracy gate; "
            "transition: a figure to reach).", ""]
    out += xtmodel.report_lines(res["xtalk"])
    out += ["", "Fitted curves:", ""] + [f"- {x}" for x in xtmodel.describe(res["xtalk"]["model"])]

    out += [""] + sta_section.lines(res["sta"])

    lib = res["liberty"]
    out += ["", "## Liberty", "", f"Made by `{command}` (its Liberty stage, ribboncap.liberty.liberty_stage).", ""]
    out += lib["lines"] + [""] + [f"- {v.text()}" for v in lib["gates"]]

    out += ["", "## Methods and corners run and not run", ""]
    out += cap_section.run_lines(res["capstudy"])
    out += field_section.run_lines(res["field"])
    out += sta_section.run_lines(res["sta"])
    out += ["- PVT typ, slow and fast: Liberty characterisation, kit and direct comparisons, OpenSTA read and "
            "Yosys mapping run at each.",
            "- PVT typ: crosstalk bench and model run; slow and fast: not run for the bench.",
            "- Not run: other layers, surroundings and lengths in the bench and the STA design, the other victim cells and pins, "
            "the inv_1 victim driver, CharLib, cells extracted with parasitics."]
    out += ["", "## Unmet list at the time of this run", "", "```", unmet.text(), "```", ""]
    return out


def write(res: dict, wall_s: float, runs: str, command: str, out_dir: Path | None = None,
          commit: str | None = None) -> Path:
    """reports/study.md (and the histograms beside it) from a run's results; commit: the checkout's state read when
    the run started (commit_text), before the run wrote its own outputs into the checkout."""
    out_dir = Path(out_dir or paths.REPORTS)
    out_dir.mkdir(parents=True, exist_ok=True)
    hists = cap_section.write_histograms(res["capstudy"], out_dir)
    hists_field = field_section.write_histograms(res["field"], out_dir)
    path = out_dir / "study.md"
    path.write_text("\n".join(lines(res, wall_s, runs, command, hists, hists_field, commit)))
    return path
