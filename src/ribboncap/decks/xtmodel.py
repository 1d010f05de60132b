"""Crosstalk delay model: victim delay, transition and glitch peak against the victim's capacitance.

The regressor is the victim's total wire capacitance C = L * (Cg_V + Cm_AV + Cm_VB), in farads, from the
extraction of each spacing. For each victim edge and aggressor mode (quiet, same edge, opposite edge),
and for each glitch level (victim held low, held high), one curve of two parameters is fitted:
- delay:      delay = a * C**b          (a straight line in log(delay) against log(C))
- transition: slew  = a + b * C         (a straight line)
- glitch:     peak  = a + b * ln(C)     (a straight line against log(C))
Each curve is fitted by least squares on the spacings [spine] fit_spacing_multiples only (two spacings,
so each curve passes through both points) and predicts any other C, between the fitted spacings or
beyond them. How the forms were chosen: a first comparison on bench runs with stand-in capacitances
(Cm = 40.981/(s - 0.030) aF/um, Cg fixed) at 1x, 2x and 4x tried straight lines against Cm and against
Cm/(Cg + Cm); the forms above were then picked on stand-in runs at 1x, 3x, 6x and 8x (the same Cm,
Cg fixed or drawn linearly between Magic's 1x and 4x values; fit on two, judged on a third). Bench
results on Magic's capacitances were not used in the choice, and the forms were not changed after the
judged result on Magic's capacitances was seen.

judge() compares the prediction with direct ngspice at the judged spacings: delay worst |error| at most
max(xt_delay_worst_rel * reference, xt_delay_worst_abs_ps) (gates.worst_gate; accuracy gate), glitch peak
within glitch_peak_abs_mv (gates.abs_gate; accuracy gate), and transition with the delay's limit (a figure
to reach, recorded apart).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
import pandas as pd

from ribboncap.acceptance import gates, trace
from ribboncap.inputs import config

AF = 1e-18      # farads per aF (the extraction's unit, named in its keys *_af_um)
PS = 1e-12      # seconds per ps (limits named *_ps)
MV = 1e-3       # volts per mV (limits named *_mv)

FORMS = {"delay_s": "power", "slew_s": "linear", "glitch_v": "log"}
EDGE_MEASURES = ("delay_s", "slew_s")


class ModelError(ValueError):
    pass


def regressor(df: pd.DataFrame) -> np.ndarray:
    """The victim's total wire capacitance (F) of each row."""
    c = df["length_um"] * (df["cg_v_af_um"] + df["cm_av_af_um"] + df["cm_vb_af_um"]) * AF
    return np.asarray(c, dtype=float)


def _fwd(form: str, x: np.ndarray, y: np.ndarray | None = None):
    if form == "power":
        if np.any(x <= 0) or (y is not None and np.any(y <= 0)):
            raise ModelError("power form needs positive C and values")
        return np.log(x), (np.log(y) if y is not None else None)
    if form == "linear":
        return x, y
    if form == "log":
        if np.any(x <= 0):
            raise ModelError("log form needs positive C")
        return np.log(x), y
    raise ModelError(f"unknown form {form}")


@dataclass(frozen=True)
class Curve:
    form: str
    a: float        # intercept in the transformed axes
    b: float        # slope in the transformed axes

    def __call__(self, c):
        trace.touch("accuracy.interpolation")
        x = np.asarray(c, dtype=float)
        u, _ = _fwd(self.form, x)
        v = self.a + self.b * u
        return np.exp(v) if self.form == "power" else v


def fit_curve(form: str, c, y) -> Curve:
    c = np.asarray(c, dtype=float)
    y = np.asarray(y, dtype=float)
    if c.shape != y.shape or c.size < 2:
        raise ModelError("a curve needs at least two points")
    if not (np.all(np.isfinite(c)) and np.all(np.isfinite(y))):
        raise ModelError("non-finite value in fit data")
    u, v = _fwd(form, c, y)
    if np.ptp(u) <= 0:
        raise ModelError("fit points all have the same capacitance")
    b, a = np.polyfit(u, v, 1)
    return Curve(form, float(a), float(b))


@dataclass(frozen=True)
class Model:
    curves: dict        # (kind, edge, mode, measure) -> Curve
    fit_spacings: tuple

    def predict(self, df: pd.DataFrame) -> pd.DataFrame:
        """A copy of df with a column pred_<measure> for each measure of each row's kind."""
        out = df.copy()
        c = regressor(df)
        for measure in FORMS:
            out[f"pred_{measure}"] = np.nan
        for i, (idx, row) in enumerate(df.iterrows()):
            measures = EDGE_MEASURES if row["kind"] == "edge" else ("glitch_v",)
            for measure in measures:
                key = (row["kind"], row["edge"], row["mode"], measure)
                if key not in self.curves:
                    raise ModelError(f"no curve for {key}")
                out.loc[idx, f"pred_{measure}"] = float(self.curves[key](c[i]))
        return out


def fit(df: pd.DataFrame) -> Model:
    """Fit on a table that holds the fit spacings only. Rows of any other spacing raise ModelError:
    the model never sees the spacings it is judged on."""
    trace.touch("accuracy.xt_unseen")
    fit_set = tuple(config.spine()["fit_spacing_multiples"])
    present = set(int(s) for s in df["spacing_multiple"].unique())
    if present - set(fit_set):
        raise ModelError(f"fit table holds spacings {sorted(present - set(fit_set))} outside "
                         f"fit_spacing_multiples {list(fit_set)}")
    if present != set(fit_set):
        raise ModelError(f"fit table lacks spacings {sorted(set(fit_set) - present)}")
    c = regressor(df)
    curves = {}
    for key, g in df.groupby(["kind", "edge", "mode"]):
        kind = key[0]
        measures = EDGE_MEASURES if kind == "edge" else ("glitch_v",)
        idx = [df.index.get_loc(i) for i in g.index]
        for measure in measures:
            curves[(kind, key[1], key[2], measure)] = fit_curve(FORMS[measure], c[idx], g[measure].to_numpy())
    return Model(curves, fit_set)


def fit_rows(df: pd.DataFrame) -> pd.DataFrame:
    """The rows of the fit spacings."""
    return df[df["spacing_multiple"].isin(config.spine()["fit_spacing_multiples"])]


def judge_rows(df: pd.DataFrame) -> pd.DataFrame:
    judge = config.spine()["judge_spacing_multiples"]
    if set(judge) & set(config.spine()["fit_spacing_multiples"]):
        raise ModelError("a judged spacing is also a fit spacing")
    rows = df[df["spacing_multiple"].isin(judge)]
    if rows.empty:
        raise ModelError(f"no rows at the judged spacings {judge}")
    return rows


def items(pred: pd.DataFrame) -> tuple[dict, dict, dict]:
    """Items {name: (predicted, direct)} for delay, for transition and for the glitch peak."""
    delay, slew, glitch = {}, {}, {}
    for _, r in pred.iterrows():
        s = int(r["spacing_multiple"])
        if r["kind"] == "edge":
            delay[f"{s}x {r['edge']} {r['mode']} delay"] = (float(r["pred_delay_s"]), float(r["delay_s"]))
            slew[f"{s}x {r['edge']} {r['mode']} slew"] = (float(r["pred_slew_s"]), float(r["slew_s"]))
        else:
            glitch[f"{s}x glitch {r['edge']}"] = (float(r["pred_glitch_v"]), float(r["glitch_v"]))
    return delay, slew, glitch


def judge(model: Model, df: pd.DataFrame) -> tuple[gates.Verdict, gates.Verdict, gates.Verdict]:
    """Verdicts at the judged spacings: (delay, transition, glitch peak).

    Delay ("accuracy.xt_unseen", the specification's victim delay) and glitch ("accuracy.glitch") are the
    accuracy gates. Transition is judged with the same limit and recorded as a figure to reach
    ("xt.unseen_slew"): the specification's item names victim delay only."""
    trace.touch("accuracy.xt_unseen")
    trace.touch("accuracy.glitch")
    pred = model.predict(judge_rows(df))
    delay, slew, glitch = items(pred)
    rel, abs_ = config.accuracy("xt_delay_worst_rel"), config.accuracy("xt_delay_worst_abs_ps") * PS
    vd = gates.worst_gate("accuracy.xt_unseen", delay, rel, abs_)
    vs = gates.worst_gate("xt.unseen_slew", slew, rel, abs_)
    vg = gates.abs_gate("accuracy.glitch", glitch, config.accuracy("glitch_peak_abs_mv") * MV)
    return vd, vs, vg


COMMAND = "python -c 'from ribboncap.decks import xtmodel; xtmodel.run_gates()'"


def run_gates(spine_caps: dict | None = None, record: bool = True, pvt: str = "typ") -> dict:
    """The flow's entry: bench runs at every spacing (Magic's caps from bench.spine_caps() unless
    given), fit on the fit spacings, judge at the judged spacings, record the figures.
    Returns {"table", "model", "xt_unseen", "xt_unseen_slew", "glitch"}."""
    from ribboncap.acceptance import figures
    from ribboncap.decks import bench
    if spine_caps is None:
        spine_caps = bench.spine_caps()
    table = bench.run_spine(spine_caps, pvt)
    model = fit(fit_rows(table))
    vd, vs, vg = judge(model, table)
    if record:
        figures.record("accuracy.xt_unseen", vd, COMMAND, gate=True)
        figures.record("accuracy.glitch", vg, COMMAND, gate=True)
        figures.record("xt.unseen_slew", vs, COMMAND, gate=False)
    return {"table": table, "model": model, "xt_unseen": vd, "xt_unseen_slew": vs, "glitch": vg}


def describe(model: Model) -> list[str]:
    """One line per curve, for the report."""
    out = []
    for (kind, edge, mode, measure), cv in sorted(model.curves.items()):
        out.append(f"{kind} {edge} {mode} {measure}: {cv.form} a={cv.a:.6g} b={cv.b:.6g}")
    return out

def report_lines(result: dict, pvt: str = "typ") -> list[str]:
    """Markdown lines for the report from run_gates()'s result, in the kit Liberty header's units."""
    from ribboncap.inputs import liberty_io
    h = liberty_io.kit_header(pvt)
    tu, vu = h.time_unit, h.voltage_unit
    t = result["table"]
    out = [f"Crosstalk bench at {pvt} (times in {tu}, voltages in {vu}; push-out = value - value with A quiet):", "",
           "| spacing | edge | mode | delay | push-out | transition | push-out |", "|---|---|---|---|---|---|---|"]
    for _, r in t[t["kind"] == "edge"].iterrows():
        out.append(f"| {int(r['spacing_multiple'])}x | {r['edge']} | {r['mode']} | {r['delay_s'] / h.time_s:.5f} | "
                   f"{r['delay_pushout_s'] / h.time_s:+.5f} | {r['slew_s'] / h.time_s:.5f} | "
                   f"{r['slew_pushout_s'] / h.time_s:+.5f} |")
    out += ["", "| spacing | victim held | glitch peak |", "|---|---|---|"]
    for _, r in t[t["kind"] == "glitch"].iterrows():
        out.append(f"| {int(r['spacing_multiple'])}x | {r['edge']} | {r['glitch_v'] / h.voltage_v:+.5f} |")
    out.append("")
    for key in ("xt_unseen", "xt_unseen_slew", "glitch"):
        out.append(f"- {result[key].text()}")
    return out
