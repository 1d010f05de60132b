"""reports/spine.md: the spine's figures, each naming the command that made it, and what was and
was not run. Written by `ribboncap run` from that run's results only."""
from __future__ import annotations

import math
from pathlib import Path

from ribboncap.decks import ngspice
from ribboncap.inputs import config, paths
from ribboncap.reporting import unmet

METHODS_RUN = {
    "magic": "run: extraction of the drawn GDS (nominal geometry only)",
    "single_wire": "run: Lecture 8 eq. 5-2, compared with Magic's total victim capacitance",
    "two_wire": "run: Lecture 8 eqs. 5-3 and 5-4, compared with Magic's ground and coupling capacitance; SPEF at delay and race geometry",
    "area_perimeter": "not run: a later issue (needs the one- and two-plane structures to fit on)",
    "three_conductor": "not run: a later issue",
}


def _histogram(frame, out: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=90)
    for method, g in frame.groupby("method"):
        ax.hist(100 * g["rel_error"], bins=12, alpha=0.6, label=method)
    ax.set_xlabel("error against Magic (%)")
    ax.set_ylabel("structure terms")
    ax.set_title("Metal2 over substrate, 1x/2x/4x spacing, 200 um")
    ax.legend()
    fig.tight_layout()
    fig.savefig(out, metadata={"Software": None})
    plt.close(fig)
    return out


def _fmt(x: float, digits: int = 5) -> str:
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x:.{digits}g}"


def lines(res: dict, wall_s: float, runs: str, command: str, hist_name: str | None) -> list[str]:
    from ribboncap.decks import xtmodel
    from ribboncap.methods import capcompare
    sp = config.spine()
    out = ["# ribboncap spine report", "",
           f"Made by `{command}` (the main job on its embedded default). Tool runs of that command: {runs}; "
           f"wall time {wall_s:.0f} s on {ngspice.workers()} cores (a benchmark figure, not a test).", "",
           f"Structure: three parallel {sp['layer']} lines (aggressor A, victim V, aggressor B), minimum width, "
           f"{sp['length_um']:g} um, over substrate, spacing {sp['spacing_multiples']} x minimum; victim into "
           f"{sp['victim_cell']}/{sp['victim_pin']} driven by {sp['victim_driver']}, aggressors by {sp['aggressor_driver']}.", ""]

    out += ["## Capacitance (Magic, nominal drawn geometry)", "",
            "Made by `python -c 'from ribboncap.extraction import extract; extract.spine_caps()'`. Magic's numbers are the "
            "reference the specification names; with this tech Magic models Metal2 coupling by its own rule and "
            "sends part of each line's fringe to the substrate, so they are Magic's, not a field solution.", "",
            "| spacing | Cg V (aF/um) | Cg A (aF/um) | Cm A-V (aF/um) | Cm A-B (aF/um) |", "|---|---|---|---|---|"]
    for k, c in sorted(res["caps"].items()):
        out.append(f"| {k}x | {_fmt(c['cg_af_um']['V'])} | {_fmt(c['cg_af_um']['A'])} | {_fmt(c['cm_af_um']['A-V'])} | "
                   f"{_fmt(c['cm_af_um']['A-B'])} |")
    cc = res["capcompare"]
    out += ["", f"Formula methods against Magic (made by `{capcompare.COMMAND}`; limit: median |error| at most "
            f"{config.accuracy('cap_median_rel'):.0%}, a figure to reach):", ""]
    for method, v in cc["verdicts"].items():
        out.append(f"- {v.text()}")
    frame = capcompare.errors_frame(cc["result"])
    out += ["", "| method | term | formula (aF/um) | Magic (aF/um) | error | inside stated range |", "|---|---|---|---|---|---|"]
    for _, r in frame.iterrows():
        out.append(f"| {r['method']} | {r['item']} | {_fmt(r['formula_af_um'])} | {_fmt(r['magic_af_um'])} | "
                   f"{100 * r['rel_error']:+.1f} % | {'yes' if r['in_range'] else 'no'} |")
    if hist_name:
        out += ["", f"![per-method error histogram]({hist_name})"]

    out += ["", "## Crosstalk bench and model", "",
            f"Made by `{xtmodel.COMMAND}`. Model fitted on spacings {sp['fit_spacing_multiples']} only, judged at "
            f"{sp['judge_spacing_multiples']} against direct ngspice (delay: accuracy gate; glitch: accuracy gate; "
            "transition: a figure to reach).", ""]
    out += xtmodel.report_lines(res["xtalk"])
    out += ["", "Fitted curves:", ""] + [f"- {x}" for x in xtmodel.describe(res["xtalk"]["model"])]

    st = res["sta"]
    from ribboncap.timing import sta
    out += ["", "## OpenSTA against coupled ngspice", "", f"Made by `{sta.COMMAND}`.", ""]
    out += [f"- {n}" for n in st["notes"]]
    out += ["", "Times in ns (the kit Liberty's time unit).", "",
            "| Liberty | method | analysis | PVT | geometry | slack | STA path rise | STA path fall | ngspice rise | ngspice fall | status |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in st["table"]:
        out.append(f"| {r['liberty']} | {r['method']} | {r['analysis']} | {r['pvt']} | {r['geometry']} | {_fmt(r['slack'])} | "
                   f"{_fmt(r['data_path_rise'])} | {_fmt(r['data_path_fall'])} | {_fmt(r['spice_rise'])} | "
                   f"{_fmt(r['spice_fall'])} | {r['status']}{(': ' + r['reason']) if r['reason'] else ''} |")
    out += ["", f"- {st['verdict'].text()}", f"- {st['kit_verdict'].text()}"]

    lib = res["liberty"]
    out += ["", "## Liberty", "", "Made by `python -c 'from ribboncap.liberty import liberty_stage; liberty_stage.run()'`.", ""]
    out += lib["lines"] + [""] + [f"- {v.text()}" for v in lib["gates"]]

    out += ["", "## Methods and corners run and not run", ""]
    out += [f"- {m}: {t}" for m, t in METHODS_RUN.items()]
    out += ["- PVT typ, slow and fast: Liberty characterisation, kit and direct comparisons, OpenSTA read and "
            "Yosys mapping run at each.",
            "- PVT typ: crosstalk bench and model run; slow and fast: not run for the bench.",
            "- Corner-RC pair setup (slow PVT, delay geometry): OpenSTA and coupled ngspice run for two_wire; "
            "for Magic with nominal geometry in place of delay geometry.",
            "- Corner-RC pair hold (fast PVT, race geometry): OpenSTA and coupled ngspice run for two_wire; "
            "for Magic with nominal geometry in place of race geometry.",
            "- Not run: other layers and surroundings, other lengths in the bench, the other victim cells and pins, "
            "the inv_1 victim driver, setup and hold arcs, CharLib, cells extracted with parasitics."]
    out += ["", "## Unmet list at the time of this run", "", "```", unmet.text(), "```", ""]
    return out


def write(res: dict, wall_s: float, runs: str, command: str, out_dir: Path | None = None) -> Path:
    from ribboncap.methods import capcompare
    out_dir = Path(out_dir or paths.REPORTS)
    out_dir.mkdir(parents=True, exist_ok=True)
    hist = _histogram(capcompare.errors_frame(res["capcompare"]["result"]), out_dir / "spine_cap_errors.png")
    path = out_dir / "spine.md"
    path.write_text("\n".join(lines(res, wall_s, runs, command, hist.name)))
    return path
