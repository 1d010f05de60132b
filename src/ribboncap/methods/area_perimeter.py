"""Area plus perimeter: parallel plate plus fringe, with a sidewall coupling term (specification section 2,
method A; Chapter 7 Layout of Capacitor, "Routing Capacitance": parallel-plate capacitance and fringing field).

Per unit length of a line of width w, to each reference p (substrate, plane below, plane above):

    C_p = ca_p * w + cf_p * (phi_p(s_left) + phi_p(s_right)),   phi_p(s) = (2/pi) * atan(s / h_p)

phi_p = 1 for an edge with no neighbour (its fringe is not shielded); a neighbour at s shields the edge's
fringe to the reference, the more the closer it is. Coupling to one neighbour at s:

    Cm = cs / (s + s0)

Fitted on what: (ca, cf, h) per SG13G2 layer pair (layer, reference layer), reference layer "substrate" or
the plane's layer, pooled over every surrounding whose references include that pair; (cs, s0) per layer,
pooled over all its surroundings. Data: the project's own Magic extractions (per-unit-length rows, see fit),
the victim line V (neighbours on both sides) and the outer lines A and B (one open side) of every row.
Nothing is taken from the kit's tables: compare_with_tech only sets the fitted values beside the values the
kit's Magic tech declares. fit() refuses rows at a spacing multiple outside the fit spacings, so the
structures the method is judged on (the caller keeps them out) cannot reach the fit.

Range of validity: the layer pairs fitted (every reference of the case), spacings within [min, max] of the
fit rows' spacings in micrometres for that layer, at a width the layer was fitted at. in_range() says so;
outside it caps() still computes (a pair never fitted raises NotFittedError).

Units: w, s, h, s0 in um; ca in aF/um^2; cf in aF/um per edge; cs in aF; C and Cm in aF/um.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from numbers import Real

import numpy as np
from scipy.optimize import least_squares

from ribboncap.methods.wire import MethodCaps, WireCase

METHOD = "area_perimeter"
SURROUNDINGS = {"substrate": 0, "one_plane": 1, "two_planes": 2}      # surrounding -> number of planes
LINES = ("A", "V", "B")
COUPLINGS = ("A-V", "V-B")
# least_squares settings: a fixed start, bounds, and a count limit on function evaluations
PAIR_START = (10.0, 10.0, 1.0)                      # ca aF/um^2, cf aF/um, h um
PAIR_BOUNDS = ((0.0, 0.0, 1e-3), (np.inf, np.inf, 1e3))
SIDEWALL_START_CS = 10.0                            # aF; s0 starts at 0 um
SIDEWALL_S0_LOWER = -0.9                            # s0 >= -0.9 * (least fit spacing): s + s0 stays positive
MAX_NFEV = 2000
TOL = 1e-12
SPAN_REL = 1e-9                                     # float slack on the spacing span and width checks


class RowError(ValueError):
    """A data row is missing a key or holds a value that is None, not a number, NaN or out of place."""


class JudgedSpacingError(ValueError):
    """A row at a spacing multiple that is not a fit spacing was passed to a fit."""


class FitError(RuntimeError):
    """The data cannot determine the coefficients, or the solver stopped on its evaluation count."""


class NotFittedError(LookupError):
    """A layer pair or layer the coefficients do not hold."""


@dataclass(frozen=True)
class PairFit:
    layer: str
    reference: str          # "substrate" or the plane's layer name
    role: str               # "substrate", "below" or "above"
    ca: float               # aF/um^2
    cf: float               # aF/um per edge
    h: float                # um
    n_rows: int


@dataclass(frozen=True)
class SidewallFit:
    layer: str
    cs: float               # aF
    s0: float               # um
    n_rows: int


@dataclass(frozen=True)
class Coefficients:
    pairs: dict             # (layer, reference) -> PairFit
    sidewall: dict          # layer -> SidewallFit
    span_um: dict           # layer -> (least, greatest) fit spacing in um
    widths_um: dict         # layer -> tuple of fitted widths, um
    fit_spacings: tuple


# --- pure evaluation -------------------------------------------------------------------------------------

def phi(s: float | None, h: float) -> float:
    """Unshielded share of an edge's fringe: (2/pi) atan(s/h); 1 for an edge with no neighbour (s None)."""
    if s is None:
        return 1.0
    if not (s > 0 and h > 0):
        raise ValueError(f"non-positive s or h: s={s} h={h}")
    return 2.0 / math.pi * math.atan(s / h)


def c_ref(ca: float, cf: float, h: float, w: float, s_left: float | None, s_right: float | None) -> float:
    """C to one reference per unit length, aF/um: ca*w + cf*(phi(s_left) + phi(s_right))."""
    if not w > 0:
        raise ValueError(f"non-positive width {w}")
    return ca * w + cf * (phi(s_left, h) + phi(s_right, h))


def cm(cs: float, s0: float, s: float) -> float:
    """Coupling to one neighbour at s per unit length, aF/um: cs / (s + s0)."""
    if not (s > 0 and s + s0 > 0):
        raise ValueError(f"s = {s}, s + s0 = {s + s0}: must be positive")
    from ribboncap.acceptance import trace      # here: the planted-fault patches keep their line numbers
    trace.touch("method.area_perimeter")
    return cs / (s + s0)


# --- rows ------------------------------------------------------------------------------------------------

def _number(row: dict, where: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise RowError(f"{row.get('layer')}/{row.get('surrounding')}/{row.get('spacing_multiple')}x: "
                       f"{where} is {value!r}, a finite number is needed")
    return float(value)


def _get(d, key, row, where):
    if not isinstance(d, dict) or key not in d:
        raise RowError(f"{row.get('layer')}/{row.get('surrounding')}/{row.get('spacing_multiple')}x: "
                       f"{where}{key!r} missing")
    return d[key]


def references(row: dict) -> list[tuple[str, str]]:
    """(role, reference layer) of a row: the plane below or else the substrate, and the plane above if any."""
    planes = _get(row, "planes", row, "")
    if not isinstance(planes, dict) or set(planes) - {"below", "above"}:
        raise RowError(f"planes of {row.get('layer')}/{row.get('surrounding')}: {planes!r}")
    refs = [("below", planes["below"])] if "below" in planes else [("substrate", "substrate")]
    if "above" in planes:
        refs.append(("above", planes["above"]))
    for role, layer in refs:
        if not isinstance(layer, str) or not layer:
            raise RowError(f"plane {role} of {row.get('layer')}/{row.get('surrounding')}: {layer!r}")
    return refs


def check_row(row: dict) -> dict:
    """The numbers a fit needs from one row, each checked: width, space, spacing multiple, per reference role
    the C of A, V, B, and the couplings A-V and V-B."""
    if not isinstance(row, dict):
        raise RowError(f"a row is a dict, not {type(row).__name__}")
    for key in ("layer", "surrounding"):
        if not isinstance(_get(row, key, row, ""), str):
            raise RowError(f"row {key} is {row[key]!r}")
    surrounding = row["surrounding"]
    if surrounding not in SURROUNDINGS:
        raise RowError(f"unknown surrounding {surrounding!r}")
    refs = references(row)
    n_planes = len(row["planes"])
    if SURROUNDINGS[surrounding] != n_planes:
        raise RowError(f"{row['layer']}/{surrounding}: {n_planes} planes given")
    out = {"layer": row["layer"], "surrounding": surrounding, "refs": refs,
           "spacing_multiple": _number(row, "spacing_multiple", _get(row, "spacing_multiple", row, "")),
           "w": _number(row, "width_um", _get(row, "width_um", row, "")),
           "s": _number(row, "space_um", _get(row, "space_um", row, ""))}
    if not (out["w"] > 0 and out["s"] > 0):
        raise RowError(f"{row['layer']}/{surrounding}: non-positive width or space ({out['w']}, {out['s']})")
    cg = _get(row, "cg", row, "")
    out["cg"] = {role: {ln: _number(row, f"cg[{ln}][{role}]", _get(_get(cg, ln, row, "cg "), role, row, f"cg[{ln}] "))
                        for ln in LINES} for role, _ in refs}
    cmd = _get(row, "cm", row, "")
    out["cm"] = {k: _number(row, f"cm[{k}]", _get(cmd, k, row, "cm ")) for k in COUPLINGS}
    return out


def select(rows: list[dict], fit_spacings) -> list[dict]:
    """The rows at a fit spacing multiple (the caller's filter before fit)."""
    return [r for r in rows if _get(r, "spacing_multiple", r, "") in tuple(fit_spacings)]


# --- fit -------------------------------------------------------------------------------------------------

def _solve(residual, start, bounds, what: str):
    res = least_squares(residual, start, bounds=bounds, x_scale="jac", max_nfev=MAX_NFEV,
                        ftol=TOL, xtol=TOL, gtol=TOL)
    if res.status <= 0:
        raise FitError(f"{what}: solver stopped without converging ({res.message}; {res.nfev} evaluations)")
    return res.x


def _fit_pair(layer: str, ref: str, role: str, data: list[tuple]) -> PairFit:
    # data: (w, s, V, A, B) per row
    if len({d[1] for d in data}) < 2:
        raise FitError(f"({layer}, {ref}): fewer than two spacings, (ca, cf, h) is not determined")
    w, s, v, a, b = (np.array(c) for c in zip(*data))

    def residual(x):
        ca, cf, h = x
        p = 2.0 / np.pi * np.arctan(s / h)
        return np.concatenate([ca * w + 2 * cf * p - v, ca * w + cf * (1 + p) - a, ca * w + cf * (1 + p) - b])

    ca, cf, h = _solve(residual, PAIR_START, PAIR_BOUNDS, f"({layer}, {ref})")
    return PairFit(layer, ref, role, float(ca), float(cf), float(h), len(data))


def _fit_sidewall(layer: str, data: list[tuple]) -> SidewallFit:
    # data: (s, cm A-V, cm V-B) per row
    if len({d[0] for d in data}) < 2:
        raise FitError(f"{layer} sidewall: fewer than two spacings, (cs, s0) is not determined")
    s, av, vb = (np.array(c) for c in zip(*data))
    s_least = float(s.min())

    def residual(x):
        cs, s0 = x
        return np.concatenate([cs / (s + s0) - av, cs / (s + s0) - vb])

    bounds = ((0.0, SIDEWALL_S0_LOWER * s_least), (np.inf, np.inf))
    cs, s0 = _solve(residual, (SIDEWALL_START_CS, 0.0), bounds, f"{layer} sidewall")
    return SidewallFit(layer, float(cs), float(s0), len(data))


def fit(rows: list[dict], fit_spacings) -> Coefficients:
    """Fit (ca, cf, h) per layer pair and (cs, s0) per layer on rows that are all at a fit spacing multiple.

    A row at any other spacing multiple raises JudgedSpacingError: the caller filters (see select)."""
    fit_spacings = tuple(fit_spacings)
    checked = []
    for row in rows:
        c = check_row(row)
        if c["spacing_multiple"] not in fit_spacings:
            raise JudgedSpacingError(f"{c['layer']}/{c['surrounding']} at {row['spacing_multiple']}x: "
                                     f"not a fit spacing {fit_spacings}")
        checked.append(c)
    if not checked:
        raise FitError("no rows to fit")
    pair_data: dict = {}
    pair_role: dict = {}
    side_data: dict = {}
    spans: dict = {}
    widths: dict = {}
    for c in checked:
        layer = c["layer"]
        for role, ref in c["refs"]:
            if pair_role.setdefault((layer, ref), role) != role:
                raise RowError(f"({layer}, {ref}) is both {pair_role[(layer, ref)]} and {role}")
            g = c["cg"][role]
            pair_data.setdefault((layer, ref), []).append((c["w"], c["s"], g["V"], g["A"], g["B"]))
        side_data.setdefault(layer, []).append((c["s"], c["cm"]["A-V"], c["cm"]["V-B"]))
        spans.setdefault(layer, []).append(c["s"])
        widths.setdefault(layer, set()).add(c["w"])
    pairs = {k: _fit_pair(k[0], k[1], pair_role[k], d) for k, d in sorted(pair_data.items())}
    sidewall = {layer: _fit_sidewall(layer, d) for layer, d in sorted(side_data.items())}
    return Coefficients(pairs, sidewall, {k: (min(v), max(v)) for k, v in spans.items()},
                        {k: tuple(sorted(v)) for k, v in widths.items()}, fit_spacings)


# --- evaluation on a case --------------------------------------------------------------------------------

def _pair(case: WireCase, ref, coeffs: Coefficients) -> PairFit:
    pf = coeffs.pairs.get((case.layer, ref.layer))
    if pf is None or pf.role != ref.role:
        raise NotFittedError(f"({case.layer}, {ref.layer}) as {ref.role}: not fitted")
    return pf


def ratios(case: WireCase, coeffs: Coefficients) -> dict:
    """The case's spacing over the fit span's ends and its width over the nearest fitted width."""
    if case.layer not in coeffs.span_um:
        return {}
    lo, hi = coeffs.span_um[case.layer]
    w_fit = min(coeffs.widths_um[case.layer], key=lambda w: abs(w - case.width_um))
    return {"s/s_min": case.space_um / lo, "s/s_max": case.space_um / hi, "w/w_fit": case.width_um / w_fit}


def in_range(case: WireCase, coeffs: Coefficients) -> bool:
    """Every reference of the case a fitted pair in the same role, the layer's sidewall fitted, the spacing
    within the layer's fit span, the width a fitted width."""
    for ref in case.references:
        pf = coeffs.pairs.get((case.layer, ref.layer))
        if pf is None or pf.role != ref.role:
            return False
    if case.layer not in coeffs.sidewall:
        return False
    r = ratios(case, coeffs)
    return (r["s/s_min"] >= 1 - SPAN_REL and r["s/s_max"] <= 1 + SPAN_REL
            and abs(r["w/w_fit"] - 1) <= SPAN_REL)


def caps(case: WireCase, coeffs: Coefficients) -> MethodCaps:
    """The victim line with a neighbour on each side at case.space_um: C per reference, summed, and Cm."""
    s = case.space_um
    terms = {}
    for ref in case.references:
        pf = _pair(case, ref, coeffs)
        terms[ref.role] = c_ref(pf.ca, pf.cf, pf.h, case.width_um, s, s)
    if case.layer not in coeffs.sidewall:
        raise NotFittedError(f"{case.layer} sidewall: not fitted")
    sw = coeffs.sidewall[case.layer]
    return MethodCaps(METHOD, sum(terms.values()), cm(sw.cs, sw.s0, s), in_range(case, coeffs),
                      ratios(case, coeffs), terms)


# --- beside the kit's declared values --------------------------------------------------------------------

def _rel(fitted: float, tech: float | None) -> float | None:
    if tech is None or tech == 0:
        return None
    return (fitted - tech) / abs(tech)


def compare_with_tech(coeffs: Coefficients, text: str | None = None) -> list[dict]:
    """Each fitted coefficient beside the value the kit's Magic tech declares for it and their relative
    difference (fitted - tech) / |tech|: ca against the area statement and cf against the fringe statement
    of magic_tech.layer_terms, cs and s0 against defaultsidewall. h has no declared counterpart (tech None)."""
    from ribboncap.extraction.magic import tech as magic_tech

    out = []
    for (layer, ref), pf in sorted(coeffs.pairs.items()):
        t = magic_tech.layer_terms(layer, ref, text)
        if t.direction != pf.role:
            raise magic_tech.MagicTechError(f"({layer}, {ref}): fitted as {pf.role}, the tech has it {t.direction}")
        for name, fitted, tech, stmt in (("ca", pf.ca, t.area, t.statements[0]),
                                         ("cf", pf.cf, t.fringe, t.statements[1]), ("h", pf.h, None, None)):
            out.append({"layer": layer, "reference": ref, "coefficient": name, "fitted": fitted, "tech": tech,
                        "rel_diff": _rel(fitted, tech), "statement": stmt})
    for layer, sw in sorted(coeffs.sidewall.items()):
        value, offset = magic_tech.sidewall(layer, text)
        for name, fitted, tech in (("cs", sw.cs, value), ("s0", sw.s0, offset)):
            out.append({"layer": layer, "reference": layer, "coefficient": name, "fitted": fitted, "tech": tech,
                        "rel_diff": _rel(fitted, tech), "statement": "defaultsidewall"})
    return out
