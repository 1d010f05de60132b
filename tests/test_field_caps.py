"""The field solution of the kit's structures (CI sample): every case solved and converged, values beside
Magic's and the methods', the independent-check figures recorded, the corners of every layer."""
import math

import pytest

from ribboncap.acceptance import figures
from ribboncap.extraction import field_caps
from ribboncap.extraction.field2d import cross_section, solver
from ribboncap.extraction.field2d.cross_section import Case
from ribboncap.extraction.field2d.solver import Conductor, Section, Slab
from ribboncap.layouts import structures as st
from ribboncap.methods import capcompare, fieldcompare
from ribboncap.reporting import unmet

COMMAND = "pytest tests/test_field_caps.py"


@pytest.fixture(scope="module")
def study():
    return capcompare.run_study("ci", record_figures=False)


@pytest.fixture(scope="module")
def field(study):
    return fieldcompare.run(study, "ci", record_figures=True, command=COMMAND)


def test_sample_covers_every_family_and_corner(field):
    cases = field["cases"]
    assert {(c.layer, c.surrounding) for c in cases} == {(f.layer, f.surrounding) for f in st.families()}
    assert {c.corner for c in cases} == {"nominal", "delay", "race"}
    for f in st.families():
        for corner in ("delay", "race"):
            assert any(c.family == f and c.corner == corner for c in cases)
    assert set(field["solved"]) == set(cases)


def test_every_reported_value_converged(field):
    """Each value moved by at most the stated fraction under one more refinement, and is reported."""
    for c, res in field["solved"].items():
        t = field_caps.terms(res)
        for k, ch in t["change"].items():
            assert ch <= solver.CONVERGENCE_REL, (c.name, k, ch)
        assert all(v is not None and v > 0 for v in list(t["cg"].values()) + list(t["cm"].values()))


def test_metal2_over_substrate_symmetry_and_order(field):
    """Metal2, w 0.2, s 0.21 over the substrate: mirror symmetry of the three lines, the victim shielded on
    both sides, the first neighbours coupled more than the second, and coupling falling and the victim's
    ground rising with spacing. (The values themselves are checked against closed forms below and in
    tests/test_field2d_solver.py, not against earlier outputs of this solver.)"""
    ts = {k: field_caps.terms(field["solved"][Case("Metal2", "substrate", k)]) for k in (1, 2, 4)}
    for t in ts.values():
        assert t["cm"]["A-V"] == pytest.approx(t["cm"]["V-B"], rel=1e-6)      # mirror symmetry
        assert t["cg"]["A"] == pytest.approx(t["cg"]["B"], rel=1e-6)
        assert t["cg"]["V"] < t["cg"]["A"]                                    # the victim is shielded on both sides
        assert t["cm"]["A-B"] < t["cm"]["A-V"]                                # V stands between A and B
    assert ts[1]["cm"]["A-V"] > ts[2]["cm"]["A-V"] > ts[4]["cm"]["A-V"]
    assert ts[1]["cg"]["V"] < ts[2]["cg"]["V"] < ts[4]["cg"]["V"]


def _tall_pair(dt: float) -> tuple[Section, float, float]:
    """The kit's Metal2 cross-section over the substrate at 1x (ITF slabs, substrate, domain and grid as
    configured), its three lines replaced by two lines A and B at the drawn height, facing each other across
    the drawn spacing s, each reaching its side wall (no outer face: A's flux leaves across the gap, over
    its top or under its bottom), with dt um of height inserted at the lines' mid-height: every slab and
    the domain top above that height move up by dt, so both line ends see the same surroundings whatever
    dt. Returns (section, s, er of the slab at mid-height)."""
    sec = cross_section.build(Case("Metal2", "substrate", 1))
    by = {c.name: c for c in sec.conductors}
    v, s = by["V"], by["B"].x0 - by["V"].x1
    mid = (v.y0 + v.y1) / 2
    er = [x.er for x in sec.slabs if x.y0 < mid < x.y1]
    assert len(er) == 1, "mid-height lies on a slab interface"
    up = lambda y: y + dt if y > mid else y          # noqa: E731
    lines = (Conductor("A", sec.x_min, -s / 2, v.y0, v.y1 + dt), Conductor("B", s / 2, sec.x_max, v.y0, v.y1 + dt))
    slabs = tuple(Slab(up(x.y0), up(x.y1), x.er) for x in sec.slabs)
    return Section(lines + (by[cross_section.GROUND],), slabs, sec.x_min, sec.x_max, sec.y_min, up(sec.y_max)), s, er[0]


def test_tall_lines_guarded_difference():
    """Closed form on the kit's stack: two tall lines at Metal2's drawn spacing s gain eps0 er dt / s of
    coupling per unit length when both grow by dt, er being the slab's at the height where they grow. The
    fringe at the lines' ends (over the top, under the bottom to the substrate) is the same at both heights
    and cancels in the difference; the two ends interact across the gap as exp(-pi t / s), below 1e-9 at
    t = 1.49 um. Measured on the refined grid: C(2.49 um) - C(1.49 um) within 1.7e-7 of the closed form
    (4.1e-7 on the base grid; 1.2e-7 for 2.49 -> 4.49 um). Tolerance 1e-5. The fringe is 41 % of the
    coupling at 1.49 um (checked below to be present), so the difference is what cancels it; an error in
    the permittivity, the spacing or a factor of 2 moves the difference by far more than 1e-5."""
    vals, height = {}, {}
    for dt in (1.0, 2.0):
        sec, s, er = _tall_pair(dt)
        conv = solver.solve_converged(sec, field_caps.grid_spec())
        vals[dt] = conv.value("A", "B")
        assert vals[dt] is not None, f"not converged: change {conv.change('A', 'B')}"
        height[dt] = sec.conductors[0].y1 - sec.conductors[0].y0
    assert height[2.0] - height[1.0] == pytest.approx(1.0, abs=1e-12)
    t1 = height[1.0]
    assert (vals[2.0] - vals[1.0]) == pytest.approx(solver.EPS0_AF_UM * er * 1.0 / s, rel=1e-5)
    assert vals[1.0] / (solver.EPS0_AF_UM * er * t1 / s) - 1 > 0.2      # the fringe is there to cancel


def test_plane_below_lowers_the_field_coupling(field):
    """Over a Metal1 plane the field coupling drops (Magic's does not change: its tech couples facing
    edges only); under two planes it drops more."""
    sub, one, two = (field_caps.terms(field["solved"][Case("Metal2", s, 1)])["cm"]["A-V"]
                     for s in ("substrate", "one_plane", "two_planes"))
    assert two < one < sub
    assert 0.03 < 1 - one / sub < 0.15


def test_magic_figures_recorded_and_listed(field):
    """Every family quantity has a figure (gate=False); each beyond the tolerance or not reported stands on
    the unmet list by name with its error and its configured reason, each within does not."""
    data = figures.load()
    rows = unmet.rows()
    named = fieldcompare.named_misses()
    for (layer, sur, q), v in field["verdicts"].items():
        fid = fieldcompare.fig_id(layer, sur, q)
        assert fid in data and data[fid]["gate"] is False
        assert data[fid]["passed"] is v.passed
        listed = [r for r in rows if f"unmet figure  {fid}:" in r]
        assert len(listed) == (0 if v.passed else 1)
        if not v.passed:
            assert v.text() in listed[0] and named[fieldcompare.key_of(layer, sur, q)] in listed[0]
    # Magic reports no second-neighbour coupling: every c13 stands as not reported, with the field's value
    for f in st.families():
        v = field["verdicts"][(f.layer, f.surrounding, "c13")]
        assert not v.passed and "not reported by Magic" in v.text()


def test_named_misses_check_holds(field):
    """check.field_magic_misses on CI's sample: the family quantities that miss are exactly those config
    [field.magic_misses] names (recorded as a gate: a miss not named, or a named one that passes, fails CI)."""
    v = field["misses_check"]
    assert v.passed, v.detail
    assert set(fieldcompare.named_misses()) == {fieldcompare.key_of(*k) for k, x in field["verdicts"].items()
                                                 if not x.passed}
    rec = figures.load()[fieldcompare.MISSES_CHECK]
    assert rec["gate"] is True and rec["passed"] is True and rec["command"] == COMMAND


def test_methods_against_field_frame(field, study):
    f2 = field["methods_vs_field"]
    assert len(f2) == len(study["frame"])
    tw = f2[(f2["method"] == "two_wire") & (f2["layer"] == "Metal2") & (f2["surrounding"] == "substrate")
            & (f2["spacing_multiple"] == 1) & (f2["term"] == "c12")].iloc[0]
    t = field_caps.terms(field["solved"][Case("Metal2", "substrate", 1)])
    assert tw["field_af_um"] == pytest.approx(t["cm"]["A-V"])
    assert tw["rel_error_field"] == pytest.approx(tw["method_af_um"] / t["cm"]["A-V"] - 1)


def test_corners_of_every_layer_in_the_field(field):
    """On every layer the race corner (narrower line, thicker dielectric) lowers both the victim's C to
    ground and its coupling in the field solution; a swap of the corners would raise them."""
    c = field["corners"]
    f = c[c["method"] == "field"]
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        race = f[(f["layer"] == layer) & (f["corner"] == "race")]
        delay = f[(f["layer"] == layer) & (f["corner"] == "delay")]
        assert len(race) and len(delay)
        assert (race["ground"] < race["ground_nominal"]).all() and (race["c12"] < race["c12_nominal"]).all()
        for r, d in zip(race.itertuples(), delay.itertuples()):
            assert r.ground + 2 * r.c12 < d.ground + 2 * d.c12


def test_corner_rows_say_why_a_method_gives_none(field):
    c = field["corners"]
    t = c[(c["method"] == "three_conductor") & (c["corner"] == "delay") & (c["spacing_multiple"] == 1)]
    assert len(t) == 15
    assert all(n.startswith("not given:") and "outside the table span" in n for n in t["note"])
    assert all(g is None or (isinstance(g, float) and math.isnan(g)) for g in t["ground"])


def test_line_caps_for_the_spef(field):
    lc = capcompare.line_caps("field", st.Family("Metal2", "substrate"), "race", 1)
    t = field_caps.terms(field["solved"][Case("Metal2", "substrate", 1, "race")])
    assert lc["cm_af_um"]["A-V"] == pytest.approx(t["cm"]["A-V"])
    assert lc["cg_af_um"]["V"] == pytest.approx(t["cg"]["V"])
    assert lc["geometry"].corner == "race"
