"""Area plus perimeter: hand evaluation, the fit on synthetic rows made with the model itself, the judged
spacing kept out of the fit, garbled rows, the stated range, and the fitted values beside the kit tech's."""
import copy
import math

import pytest

from ribboncap.extraction.magic import tech as magic_tech
from ribboncap.inputs import config
from ribboncap.methods import area_perimeter as ap
from ribboncap.methods.wire import Reference, WireCase

REL = config.accuracy("hand_eval_rel")
FIT = (1, 4)
SQRT3 = math.sqrt(3.0)

# Synthetic truth (arbitrary values, none taken from the kit): (ca aF/um^2, cf aF/um, h um) per layer pair
TRUTH = {("Metal1", "substrate"): (31.0, 42.0, 2.2), ("Metal1", "Metal2"): (61.0, 27.0, 0.45),
         ("Metal1", "GatPoly"): (73.0, 45.0, 0.3), ("Metal2", "substrate"): (16.0, 37.0, 2.6),
         ("Metal2", "Metal1"): (63.0, 52.0, 0.35), ("Metal2", "Metal3"): (59.0, 33.0, 0.5)}
SIDEWALL = {"Metal1": (26.0, -0.05), "Metal2": (44.0, -0.02)}          # (cs aF, s0 um)
PLANES = {("Metal1", "substrate"): {}, ("Metal1", "one_plane"): {"above": "Metal2"},
          ("Metal1", "two_planes"): {"below": "GatPoly", "above": "Metal2"},
          ("Metal2", "substrate"): {}, ("Metal2", "one_plane"): {"below": "Metal1"},
          ("Metal2", "two_planes"): {"below": "Metal1", "above": "Metal3"}}
WIDTH = {"Metal1": 0.16, "Metal2": 0.2}
MIN_SPACE = {"Metal1": 0.18, "Metal2": 0.21}


def make_row(layer, surrounding, k, truth=TRUTH, sidewall=SIDEWALL, width=None):
    """One structure's row computed with the model: V shielded on both sides, A and B with one open side.
    Where the substrate is not a reference (a plane below) Magic-like leftovers are put in and must be ignored."""
    w, s = width or WIDTH[layer], MIN_SPACE[layer] * k
    planes = PLANES[(layer, surrounding)]
    cg = {ln: {} for ln in "AVB"}
    for role, ref in ap.references({"planes": planes}):
        ca, cf, h = truth[(layer, ref)]
        cg["V"][role] = ap.c_ref(ca, cf, h, w, s, s)
        cg["A"][role] = ap.c_ref(ca, cf, h, w, s, None)
        cg["B"][role] = ap.c_ref(ca, cf, h, w, None, s)
    if "below" in planes:
        cg["A"]["substrate"], cg["V"]["substrate"], cg["B"]["substrate"] = 7.3, 0.0, None
    c = ap.cm(*sidewall[layer], s)
    return {"layer": layer, "surrounding": surrounding, "spacing_multiple": k, "width_um": w, "space_um": s,
            "planes": dict(planes), "cg": cg, "cm": {"A-V": c, "V-B": c, "A-B": None}}


def all_rows(**kw):
    return [make_row(layer, surr, k, **kw) for (layer, surr) in PLANES for k in (1, 2, 4)]


def case_of(row):
    refs = tuple(Reference(role, ref, 1.0, 4.0) for role, ref in ap.references(row))
    return WireCase(row["layer"], row["surrounding"], row["spacing_multiple"], row["width_um"], row["space_um"],
                    0.5, refs, 4.0)


@pytest.fixture(scope="module")
def coeffs():
    return ap.fit(ap.select(all_rows(), FIT), FIT)


# --- hand evaluation -------------------------------------------------------------------------------------

@pytest.mark.builds("method.hand_eval")
def test_hand_eval_unit_ratios():
    # w = s = h = 1: phi = (2/pi) * atan(1) = (2/pi) * (pi/4) = 0.5 on each edge
    assert ap.phi(1.0, 1.0) == pytest.approx(0.5, rel=REL)
    # C = ca*w + cf*(0.5 + 0.5) = ca + cf = 16 + 37 = 53
    assert ap.c_ref(16.0, 37.0, 1.0, 1.0, 1.0, 1.0) == pytest.approx(53.0, rel=REL)
    # Cm = cs / (s + s0) = 44 / (1 + 0) = 44
    assert ap.cm(44.0, 0.0, 1.0) == pytest.approx(44.0, rel=REL)


def test_hand_eval_off_unit_ratios():
    # h = 0.5, w = 0.25, ca = 20, cf = 30
    # s_left = 0.5*sqrt(3): atan(sqrt(3)) = pi/3, phi = 2/3; s_right absent: phi = 1
    #   C = 20*0.25 + 30*(2/3 + 1) = 5 + 50 = 55
    assert ap.c_ref(20.0, 30.0, 0.5, 0.25, 0.5 * SQRT3, None) == pytest.approx(55.0, rel=REL)
    # s_left = 0.5/sqrt(3): atan(1/sqrt(3)) = pi/6, phi = 1/3; s_right = 0.5: atan(1) = pi/4, phi = 1/2
    #   C = 5 + 30*(1/3 + 1/2) = 5 + 25 = 30
    assert ap.c_ref(20.0, 30.0, 0.5, 0.25, 0.5 / SQRT3, 0.5) == pytest.approx(30.0, rel=REL)
    # both edges open: C = 5 + 30*2 = 65 (the unshielded line)
    assert ap.c_ref(20.0, 30.0, 0.5, 0.25, None, None) == pytest.approx(65.0, rel=REL)
    # Cm = 45 / (0.21 - 0.03) = 45 / 0.18 = 250
    assert ap.cm(45.0, -0.03, 0.21) == pytest.approx(250.0, rel=REL)


def test_nonpositive_inputs_raise():
    with pytest.raises(ValueError, match="non-positive s or h"):
        ap.phi(0.0, 1.0)
    with pytest.raises(ValueError, match="non-positive width"):
        ap.c_ref(1.0, 1.0, 1.0, 0.0, 1.0, 1.0)
    with pytest.raises(ValueError, match="must be positive"):
        ap.cm(40.0, -0.3, 0.21)


# --- fit -------------------------------------------------------------------------------------------------

def test_fit_recovers_known_coefficients(coeffs):
    assert set(coeffs.pairs) == set(TRUTH)
    for key, (ca, cf, h) in TRUTH.items():
        pf = coeffs.pairs[key]
        assert (pf.ca, pf.cf, pf.h) == pytest.approx((ca, cf, h), rel=1e-6), key
    for layer, (cs, s0) in SIDEWALL.items():
        sw = coeffs.sidewall[layer]
        assert sw.cs == pytest.approx(cs, rel=1e-6) and sw.s0 == pytest.approx(s0, rel=1e-6)
    # pooled over surroundings: (Metal2, Metal1) from one_plane and two_planes, 2 spacings each
    assert coeffs.pairs[("Metal2", "Metal1")].n_rows == 4
    assert coeffs.pairs[("Metal2", "Metal1")].role == "below"
    assert coeffs.pairs[("Metal1", "Metal2")].role == "above"
    assert coeffs.pairs[("Metal1", "substrate")].n_rows == 4       # substrate and one_plane (no plane below)


def test_fit_predicts_judged_rows(coeffs):
    for row in all_rows():
        if row["spacing_multiple"] != 2:
            continue
        got = ap.caps(case_of(row), coeffs)
        assert got.method == "area_perimeter" and got.in_range
        roles = [role for role, _ in ap.references(row)]
        assert set(got.cg_terms) == set(roles)
        for role in roles:
            assert got.cg_terms[role] == pytest.approx(row["cg"]["V"][role], rel=1e-6)
        assert got.cg_af_um == pytest.approx(sum(row["cg"]["V"][r] for r in roles), rel=1e-6)
        assert got.cm_af_um == pytest.approx(row["cm"]["A-V"], rel=1e-6)


def test_judged_row_raises():
    rows = ap.select(all_rows(), FIT) + [make_row("Metal2", "substrate", 2)]
    with pytest.raises(ap.JudgedSpacingError, match="2x"):
        ap.fit(rows, FIT)


def test_changing_judged_rows_leaves_the_fit():
    rows = all_rows()
    changed = copy.deepcopy(rows)
    for row in changed:
        if row["spacing_multiple"] == 2:
            for ln in "AVB":
                row["cg"][ln] = {k: (None if v is None else 3 * v) for k, v in row["cg"][ln].items()}
            row["cm"]["A-V"] = row["cm"]["V-B"] = 1.0
    assert changed != rows
    assert ap.fit(ap.select(changed, FIT), FIT) == ap.fit(ap.select(rows, FIT), FIT)


def test_fit_uses_the_outer_lines():
    """A change to the outer lines' C alone moves the fitted pair."""
    rows = ap.select(all_rows(), FIT)
    base = ap.fit(rows, FIT).pairs[("Metal2", "substrate")]
    changed = copy.deepcopy(rows)
    for row in changed:
        if (row["layer"], row["surrounding"]) == ("Metal2", "substrate"):
            row["cg"]["A"]["substrate"] *= 1.05
            row["cg"]["B"]["substrate"] *= 1.05
    moved = ap.fit(changed, FIT).pairs[("Metal2", "substrate")]
    assert moved.cf != pytest.approx(base.cf, rel=1e-3)


def test_substrate_ignored_under_a_plane():
    rows = ap.select(all_rows(), FIT)
    changed = copy.deepcopy(rows)
    for row in changed:
        if "below" in row["planes"]:
            row["cg"]["A"]["substrate"] = 99.0
            row["cg"]["V"]["substrate"] = None
    assert ap.fit(changed, FIT) == ap.fit(rows, FIT)


def test_one_spacing_raises():
    rows = [make_row("Metal2", "substrate", 1)]
    with pytest.raises(ap.FitError, match="fewer than two spacings"):
        ap.fit(rows, FIT)
    with pytest.raises(ap.FitError, match="no rows"):
        ap.fit([], FIT)


def test_evaluation_count_limit(monkeypatch):
    monkeypatch.setattr(ap, "MAX_NFEV", 1)
    with pytest.raises(ap.FitError, match="evaluations"):
        ap.fit(ap.select(all_rows(), FIT), FIT)


def _garble(path, value=None, delete=False):
    row = make_row("Metal2", "one_plane", 1)
    d = row
    for k in path[:-1]:
        d = d[k]
    if delete:
        del d[path[-1]]
    else:
        d[path[-1]] = value
    return row


@pytest.mark.parametrize("row, match", [
    (_garble(("cm",), delete=True), "'cm' missing"),
    (_garble(("cg", "B"), delete=True), "'B' missing"),
    (_garble(("cg", "V", "below"), delete=True), "'below' missing"),
    (_garble(("width_um",), delete=True), "'width_um' missing"),
    (_garble(("cg", "V", "below"), None), r"cg\[V\]\[below\] is None"),
    (_garble(("cm", "V-B"), None), r"cm\[V-B\] is None"),
    (_garble(("cg", "A", "below"), float("nan")), r"cg\[A\]\[below\] is nan"),
    (_garble(("space_um",), float("nan")), "space_um is nan"),
    (_garble(("width_um",), "0.2"), "width_um is '0.2'"),
    (_garble(("cm", "A-V"), True), r"cm\[A-V\] is True"),
    (_garble(("width_um",), -0.2), "non-positive width"),
    (_garble(("planes",), {}), "0 planes"),
    (_garble(("planes",), {"beside": "Metal1"}), "planes of"),
    (_garble(("surrounding",), "three_planes"), "unknown surrounding"),
])
def test_garbled_row_raises(row, match):
    with pytest.raises(ap.RowError, match=match):
        ap.fit([row, make_row("Metal2", "one_plane", 4)], FIT)


# --- range -----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_span_least_and_greatest_in_both_orders(order):
    rows = [make_row("Metal2", "substrate", k) for k in (1, 4)][::order]
    co = ap.fit(rows, FIT)
    assert co.span_um["Metal2"] == (0.21, 0.21 * 4)


@pytest.mark.parametrize("order", [1, -1])
def test_width_nearest_in_both_orders(order):
    """Rows of one layer at two widths: ratios takes the nearest fitted width, whichever order the rows come in."""
    rows = [make_row("Metal2", "substrate", k, width=0.2) for k in FIT] + \
           [make_row("Metal2", "one_plane", k, width=0.3) for k in FIT]
    co = ap.fit(rows[::order], FIT)
    assert co.widths_um["Metal2"] == (0.2, 0.3)
    base = case_of(make_row("Metal2", "substrate", 2, width=0.2))
    for w, ratio in ((0.2, 1.0), (0.3, 1.0), (0.21, 0.21 / 0.2), (0.29, 0.29 / 0.3)):
        case = WireCase(**{**base.__dict__, "width_um": w})
        assert ap.ratios(case, co)["w/w_fit"] == pytest.approx(ratio, rel=1e-12)
        assert ap.in_range(case, co) is (ratio == 1.0)


def test_in_range_edges(coeffs):
    base = case_of(make_row("Metal2", "two_planes", 2))
    lo, hi = 0.21, 0.84
    for s, ok in ((lo, True), (lo * (1 - 1e-6), False), (hi, True), (hi * (1 + 1e-6), False), (0.42, True)):
        case = WireCase(**{**base.__dict__, "space_um": s})
        assert ap.in_range(case, coeffs) is ok, s
        assert ap.caps(case, coeffs).in_range is ok
    # a reference never fitted: out of range, and caps cannot evaluate it
    other = WireCase(**{**base.__dict__, "references": base.references[:1] + (Reference("above", "Metal4", 1.0, 4.0),)})
    assert not ap.in_range(other, coeffs)
    with pytest.raises(ap.NotFittedError, match="Metal4"):
        ap.caps(other, coeffs)
    # a pair fitted in another role
    swapped = WireCase(**{**base.__dict__, "references": (Reference("above", "Metal1", 1.0, 4.0),)})
    assert not ap.in_range(swapped, coeffs)
    with pytest.raises(ap.NotFittedError):
        ap.caps(swapped, coeffs)


# --- beside the kit tech ---------------------------------------------------------------------------------

def test_compare_with_tech():
    """Coefficients set to 1.1 x (ca, cs) and 0.8 x (cf, s0) the tech's declared values read the differences
    back, relative to |tech|; h has no declared counterpart."""
    pairs, sidewall = {}, {}
    for layer, ref, role in (("Metal2", "substrate", "substrate"), ("Metal2", "Metal1", "below"),
                             ("Metal1", "Metal2", "above")):
        t = magic_tech.layer_terms(layer, ref)
        pairs[(layer, ref)] = ap.PairFit(layer, ref, role, 1.1 * t.area, 0.8 * t.fringe, 1.0, 2)
    value, offset = magic_tech.sidewall("Metal2")
    sidewall["Metal2"] = ap.SidewallFit("Metal2", 1.1 * value, 0.8 * offset, 2)
    co = ap.Coefficients(pairs, sidewall, {"Metal2": (0.21, 0.84)}, {"Metal2": (0.2,)}, FIT)
    out = {(r["layer"], r["reference"], r["coefficient"]): r for r in ap.compare_with_tech(co)}
    assert len(out) == 3 * 3 + 2
    for key in pairs:
        assert out[key + ("ca",)]["rel_diff"] == pytest.approx(0.1, rel=1e-9)
        assert out[key + ("cf",)]["rel_diff"] == pytest.approx(-0.2, rel=1e-9)
        assert out[key + ("h",)]["tech"] is None and out[key + ("h",)]["rel_diff"] is None
    assert out[("Metal2", "Metal1", "ca")]["tech"] == magic_tech.overlap("Metal2", "Metal1")
    assert out[("Metal1", "Metal2", "cf")]["tech"] == magic_tech.sideoverlap("Metal1", "Metal2")
    assert out[("Metal2", "Metal2", "cs")]["rel_diff"] == pytest.approx(0.1, rel=1e-9)
    # s0: the tech's offset is negative; 0.8 * offset lies above it: (0.8 t - t) / |t| = -0.2 t / (-t) = +0.2
    assert magic_tech.sidewall("Metal2")[1] < 0
    assert out[("Metal2", "Metal2", "s0")]["rel_diff"] == pytest.approx(0.2, rel=1e-9)


def test_compare_with_tech_role_mismatch_raises():
    pf = ap.PairFit("Metal2", "Metal1", "above", 1.0, 1.0, 1.0, 2)
    co = ap.Coefficients({("Metal2", "Metal1"): pf}, {}, {}, {}, FIT)
    with pytest.raises(magic_tech.MagicTechError, match="fitted as above"):
        ap.compare_with_tech(co)
