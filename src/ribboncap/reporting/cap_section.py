"""The report's capacitance section and the per-method error histograms, from one run of
ribboncap.methods.capcompare.run_study. Every line that says what was run and what was not is written
from that run's record (structures extracted, methods compared, geometry corners), never fixed text."""
from __future__ import annotations

import math
from pathlib import Path

import pandas as pd

from ribboncap.inputs import config
from ribboncap.layouts import structures as st
from ribboncap.methods import capcompare

# Lecture 8, Local and Global Interconnects, section "Modeling Interconnects – layout capacitance example"
# (fF/mm = aF/um): a paper's figures for lines routed in metal 1, 2 and 3, reported beside the project's.
LECTURE_EXAMPLE = [("one conductor above substrate", "C1", 70.0), ("one conductor, one plane", "C1", 120.0),
                   ("one conductor, two planes", "C1 + C1b", 150.0), ("two conductors, one plane", "C1", 90.0),
                   ("two conductors, one plane", "C12", 50.0)]


def _fmt(x, digits: int = 4) -> str:
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "not reported"
    return f"{x:.{digits}g}"


def histogram(frame: pd.DataFrame, method: str, out: Path, dpi: int | None = None, column: str = "rel_error",
              against: str = "Magic", band: float | None = None) -> Path:
    """One figure per method: a panel per layer (rows) and surrounding (columns); terms judged against
    Magic in colour, the others (fit points, outside the stated range) in grey. column: the error drawn
    (rel_error against Magic, rel_error_field against the field solution); band: a +-limit drawn green
    (default: the median limit against Magic; none for the field solution, which has no limit here)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    dpi = dpi or int(config.study()["capacitance"]["histogram_dpi"])
    layers, surs = config.study()["structures"]["layers"], config.study()["structures"]["surroundings"]
    fig, axes = plt.subplots(len(layers), len(surs), figsize=(9, 10), dpi=dpi, sharex=True, squeeze=False)
    band = config.accuracy("cap_median_rel") if band is None and against == "Magic" else band
    g = frame[(frame["method"] == method) & frame[column].notna()]
    for i, layer in enumerate(layers):
        for j, sur in enumerate(surs):
            ax = axes[i][j]
            f = g[(g["layer"] == layer) & (g["surrounding"] == sur)]
            judged = 100 * f[f["judged"]][column].astype(float)
            other = 100 * f[~f["judged"]][column].astype(float)
            if len(other):
                ax.hist(other, bins=8, color="0.75", label="not judged")
            if len(judged):
                ax.hist(judged, bins=8, color="tab:blue", alpha=0.8, label="judged")
            if band is not None:
                ax.axvspan(-100 * band, 100 * band, color="tab:green", alpha=0.12)
            ax.set_title(f"{layer} {sur}", fontsize=8)
            ax.tick_params(labelsize=7)
    for ax in axes[-1]:
        ax.set_xlabel(f"error against {against} (%)", fontsize=8)
    fig.suptitle(f"{method}: error against {against} per structure term"
                 + (" (green band: the median limit)" if band is not None else ""), fontsize=9)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, metadata={"Software": None})
    plt.close(fig)
    return out


def write_histograms(study: dict, out_dir: Path) -> dict[str, Path]:
    return {m: histogram(study["frame"], m, Path(out_dir) / f"cap_errors_{m}.png") for m in study["methods"]}


def run_lines(study: dict) -> list[str]:
    """What ran and what did not, from the run's own record."""
    ran = {s.name for s in study["structures"]}
    every = st.structures()
    missing = [s for s in every if s.name not in ran]
    out = [f"- Structures extracted by Magic in this run: {len(ran)} of {len(every)} (sample '{study['sample']}')."]
    if missing:
        by: dict = {}
        for s in missing:
            by.setdefault((s.spacing_multiple, s.length_um), []).append(s)
        for (k, length), ss in sorted(by.items()):
            fams = sorted({(s.layer, s.surrounding) for s in ss})
            what = "every family" if len(fams) == len(st.families()) else ", ".join(f"{a} {b}" for a, b in fams)
            out.append(f"- Not extracted in this run: {k}x spacing at {length:g} um ({what}).")
    else:
        out.append("- Not extracted in this run: none.")
    fams = {(s.layer, s.surrounding) for s in study["structures"]}
    no_rows = sorted(fams - set(study["families_with_rows"]))
    if no_rows:
        out.append("- Families extracted without both per-length structures (no per-unit-length values): "
                   + ", ".join(f"{a} {b}" for a, b in no_rows))
    run_m = sorted(set(study["frame"]["method"]))
    not_m = [m for m in capcompare.METHODS if m not in run_m]
    out.append(f"- Methods compared with Magic in this run: {', '.join(run_m)}; not run: {', '.join(not_m) or 'none'}.")
    corners = sorted(set(study.get("geometry_corners", ["nominal"])))
    others = [c for c in config.study()["geometry_corner"] if c not in corners]
    out.append(f"- Geometry corners compared with Magic in this run: {', '.join(corners)}; not run: "
               f"{', '.join(others) or 'none'} (Magic extracts the drawn geometry only; the methods' corner values "
               "stand beside the field solution's in the independent check).")
    return out


def magic_table(study: dict) -> list[str]:
    out = ["| family | spacing | V to substrate | V to plane below | V to plane above | A to ground | Cm A-V | Cm A-B |",
           "|---|---|---|---|---|---|---|---|"]
    for r in study["rows"]:
        a_total = sum(v for v in r["cg"]["A"].values() if v is not None)
        out.append(f"| {r['layer']} {r['surrounding']} | {r['spacing_multiple']}x | {_fmt(r['cg']['V'].get('substrate'))} | "
                   f"{_fmt(r['cg']['V'].get('below')) if 'below' in r['cg']['V'] else '-'} | "
                   f"{_fmt(r['cg']['V'].get('above')) if 'above' in r['cg']['V'] else '-'} | {_fmt(a_total)} | "
                   f"{_fmt(r['cm']['A-V'])} | {_fmt(r['cm']['A-B'])} |")
    return out


def line_end_table(study: dict) -> list[str]:
    out = ["| family | spacing | V ground end term (aF) | Cm A-V end term (aF) |", "|---|---|---|---|"]
    for e in study["line_ends"]:
        v = [x for x in e["cg"]["V"].values() if x is not None]
        out.append(f"| {e['layer']} {e['surrounding']} | {e['spacing_multiple']}x | {_fmt(sum(v) if v else None)} | "
                   f"{_fmt(e['cm']['A-V'])} |")
    return out


def medians_table(study: dict) -> list[str]:
    fm = capcompare.family_medians(study["frame"])
    out = ["| method | family | judged terms | median abs error |", "|---|---|---|---|"]
    for _, r in fm.iterrows():
        out.append(f"| {r['method']} | {r['layer']} {r['surrounding']} | {int(r['count'])} | {100 * r['median']:.1f} % |")
    return out


def counts_lines(study: dict) -> list[str]:
    f = study["frame"]
    out = []
    for m in study["methods"]:
        g = f[f["method"] == m]
        out.append(f"- {m}: {len(g)} terms; judged {int(g['judged'].sum())}; outside the stated range "
                   f"{int((~g['in_range']).sum())}; fit points (not judged) {int(g['fit_point'].sum())}; "
                   f"misses (judged, beyond {config.accuracy('cap_median_rel'):.0%}) "
                   f"{sum(1 for (mm, _), v in study['per_item'].items() if mm == m and not v.passed)}.")
    return out


def lecture_lines(study: dict) -> list[str]:
    """The lecture's example beside the project's Metal1-Metal3 values: an isolated line's C to ground
    (2 x outer line - victim, per unit length, at the 4x spacing: the neighbour's shielding removed) per
    surrounding, and a line with one neighbour (outer line A) at 1x: its C to ground and its coupling."""
    by = {(r["layer"], r["surrounding"], r["spacing_multiple"]): r for r in study["rows"]}

    def ground(r, line):
        return sum(v for v in r["cg"][line].values() if v is not None)
    out = ["| lecture case | lecture (aF/um) | Metal1 | Metal2 | Metal3 |", "|---|---|---|---|---|"]
    sur_of = {"one conductor above substrate": "substrate", "one conductor, one plane": "one_plane",
              "one conductor, two planes": "two_planes"}
    for case, term, value in LECTURE_EXAMPLE:
        cells = []
        for layer in ("Metal1", "Metal2", "Metal3"):
            if case in sur_of:
                r = by.get((layer, sur_of[case], 4))
                cells.append(_fmt(2 * ground(r, "A") - ground(r, "V")) if r else "not run")
            else:
                r = by.get((layer, "one_plane", 1))
                cells.append(("not run" if not r else _fmt(ground(r, "A")) if term == "C1" else _fmt(r["cm"]["A-V"])))
        out.append(f"| {case}, {term} | {value:g} | " + " | ".join(cells) + " |")
    return out


def tech_lines(study: dict) -> list[str]:
    from ribboncap.methods import area_perimeter
    rows = area_perimeter.compare_with_tech(study["models"].area_perimeter)
    if not rows:
        return ["No coefficient compared."]
    keys = list(rows[0].keys())
    out = ["| " + " | ".join(keys) + " |", "|" + "---|" * len(keys)]
    for r in rows:
        out.append("| " + " | ".join(_fmt(v) if isinstance(v, float) else str(v) for v in r.values()) + " |")
    return out


def lines(study: dict, command: str, hist: dict[str, Path]) -> list[str]:
    n_magic = len(study["structures"])
    summed = sum(x.get("magic_s", 0.0) for x in study.get("extracted", {}).values())
    out = ["## Capacitance study (Magic and four methods)", "",
           f"Made by `{command}`: KLayout draws each structure (the committed GDS in tests/cases/ are checked against "
           "the redraw), Magic extracts it, the four methods are compared with Magic's per-unit-length values.", ""]
    out += run_lines(study)
    out += ["", f"Benchmark figure (not a test): {n_magic} Magic runs, {summed:.1f} s summed, "
            f"{study['extract_wall_s']:.1f} s wall time on {study.get('workers', '?')} workers.", "",
            "### Magic per unit length (aF/um, (C(200 um) - C(50 um)) / 150 um)", ""]
    out += magic_table(study)
    out += ["", "### Line-end term (C(10 um) - 10 um x per-unit-length)", ""] + line_end_table(study)
    out += ["", f"### Methods against Magic (limit: median |error| at most {config.accuracy('cap_median_rel'):.0%} "
            "over the terms inside each method's stated range; a figure to reach)", ""]
    for m in study["methods"]:
        v = study["verdicts"].get(m)
        out.append(f"- {v.text()}" if v else f"- {capcompare.fig_id(m)}: not measured (no judged term in this run)")
    out += [""] + counts_lines(study) + ["", "Median per family (judged terms only):", ""] + medians_table(study)
    out += ["", "Histograms:", ""] + [f"![{m}]({p.name})" for m, p in hist.items()]
    out += ["", "### area_perimeter coefficients against the kit's Magic extraction tech", "",
            "The method's form (area plus a fringe shielded by the neighbour as (2/pi) atan(s/h), sidewall "
            "cs/(s + s0)) is close to the rule the kit's tech gives Magic, so its agreement with Magic measures "
            "how well the fit recovers Magic's own rule from the 1x and 4x structures, not the field: Magic is the "
            "reference the specification names. h has no declared value in the tech.", ""] + tech_lines(study)
    out += ["", "### The lecture's layout example beside the project's values (a paper's figures, never a pass mark)", "",
            "Lecture 8, Local and Global Interconnects, \"Modeling Interconnects – layout capacitance example\" "
            "(fF/mm, equal to aF/um). The project's columns are Magic's: for one conductor, an isolated line "
            "(2 x outer line - victim at 4x spacing); for two conductors, outer line A at 1x.", ""]
    out += lecture_lines(study)
    return out
